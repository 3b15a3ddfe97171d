import itertools
from dataclasses import dataclass

HIGH, LOW, FLOAT = 1, 0, None


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class State:
    index: int
    levels: tuple[int, ...]
    inputs: tuple[str, ...]

    @property
    def when(self):
        return when_string(self.inputs, self.levels)

    def level(self, pin):
        return self.levels[self.inputs.index(pin)]


def when_string(inputs, levels):
    return "&".join(pin if level else "!" + pin for pin, level in zip(inputs, levels))


def states(cell):
    inputs = tuple(cell.inputs)
    return [State(index, levels, inputs)
            for index, levels in enumerate(itertools.product((LOW, HIGH), repeat=len(inputs)))]


def conducts(device, gate_level):
    if gate_level is FLOAT:
        return False
    return gate_level == (HIGH if device.polarity == "n" else LOW)


def evaluate(cell, state, fixed=None):
    """Switch-level node levels of one state: 1, 0 or None where a node floats.

    fixed holds nodes set by another driver, such as a three-state output held at a rail."""
    known = {"VPWR": HIGH, "VGND": LOW}
    known.update(zip(state.inputs, state.levels))
    known.update(fixed or {})
    nodes = {node for device in cell.devices for node in (device.drain, device.source)}
    solved = {}
    for _ in range(len(nodes) + 2):
        parent = {node: node for node in nodes}

        def find(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for device in cell.devices:
            gate = known.get(device.gate, solved.get(device.gate))
            if conducts(device, gate):
                parent[find(device.drain)] = find(device.source)

        drivers = {}
        for node, level in known.items():
            if node in nodes:
                drivers.setdefault(find(node), set()).add(level)
        update = {}
        for node in nodes - set(known):
            levels = drivers.get(find(node), set())
            if len(levels) > 1:
                raise LogicError(f"{cell.name}: node {node} is driven both ways in state {state.when}")
            update[node] = next(iter(levels)) if levels else FLOAT
        if update == solved:
            return solved
        solved = update
    raise LogicError(f"{cell.name}: node levels do not settle in state {state.when}")


def outputs(cell, state):
    levels = evaluate(cell, state)
    result = {}
    for pin in cell.outputs:
        if pin not in levels:
            raise LogicError(f"{cell.name}: output {pin} touches no channel")
        result[pin] = levels[pin]
    return result


def functions(cell):
    """Liberty function and three_state expression of every output."""
    table = [(state, outputs(cell, state)) for state in states(cell)]
    function, three_state = {}, {}
    for pin in cell.outputs:
        ones = [state.levels for state, values in table if values[pin] == HIGH]
        floats = [state.levels for state, values in table if values[pin] is FLOAT]
        function[pin] = sum_of_products(cell.inputs, ones)
        if floats:
            three_state[pin] = sum_of_products(cell.inputs, floats)
    return function, three_state


def sum_of_products(inputs, minterms):
    if not minterms:
        return "0"
    if len(minterms) == 2 ** len(inputs):
        return "1"
    terms = prime_implicants(minterms)
    return " | ".join("(" + "&".join(pin if bit else "!" + pin
                                     for pin, bit in zip(inputs, term) if bit is not None) + ")"
                      for term in terms)


def prime_implicants(minterms):
    current = {tuple(term) for term in minterms}
    primes = set()
    while current:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(current, key=repr), 2):
            differ = [k for k, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes |= current - used
        current = merged
    return cover(minterms, primes)


def cover(minterms, primes):
    def covers(term, minterm):
        return all(bit is None or bit == value for bit, value in zip(term, minterm))

    remaining = [tuple(m) for m in minterms]
    chosen = []
    candidates = sorted(primes, key=lambda term: (sum(bit is not None for bit in term), repr(term)))
    while remaining:
        best = max(candidates, key=lambda term: sum(covers(term, m) for m in remaining))
        chosen.append(best)
        remaining = [m for m in remaining if not covers(best, m)]
    for term in list(chosen):
        others = [other for other in chosen if other != term]
        if all(any(covers(other, m) for other in others) for m in minterms if covers(term, m)):
            chosen = others
    return sorted(chosen, key=lambda term: [2 if bit is None else 1 - bit for bit in term])
