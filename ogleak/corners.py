from dataclasses import dataclass

QUALIFIED_TEMPS = (-40.0, 125.0)
EXTRAPOLATED_NOTE = "extrapolated beyond the -40 C to 125 C range of the device models"


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        temp = round(self.temp)
        if abs(self.temp - temp) > 1e-9:
            raise ValueError(f"corner temperature {self.temp} is not a whole degree")
        degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
        hundredths = round(self.vdd * 100)
        return f"{self.process}_{degrees}C_{hundredths // 100}v{hundredths % 100:02d}"

    @property
    def extrapolated(self):
        low, high = QUALIFIED_TEMPS
        return self.temp < low or self.temp > high


SIGNED_OFF = (
    Corner("tt", 1.80, 25),
    Corner("tt", 1.80, -40),
    Corner("tt", 1.80, 125),
    Corner("ff", 1.95, 125),
    Corner("ss", 1.60, 125),
    Corner("tt", 1.80, 150),
)

CI = (Corner("tt", 1.80, 25), Corner("ff", 1.95, 125))

PROCESSES = ("tt", "ss", "ff")


# a guard against mistyped arguments (18 for 1.8), set around the kits' own corners
SUPPLY_RANGE = (1.00, 2.00)
TEMPERATURE_RANGE = (-55.0, 175.0)


class CornerError(ValueError):
    pass


def user_corner(process, vdd, temp):
    """A corner from the command line, refused before anything is simulated."""
    if process not in PROCESSES:
        raise CornerError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    low, high = SUPPLY_RANGE
    if not low <= vdd <= high:
        raise CornerError(f"supply {vdd:.10g} V lies outside {low:.2f} V to {high:.2f} V")
    if abs(vdd * 100 - round(vdd * 100)) > 1e-6:
        raise CornerError(f"supply {vdd:.10g} V is not a whole number of 10 mV, which the corner name needs")
    low, high = TEMPERATURE_RANGE
    if not low <= temp <= high:
        raise CornerError(f"temperature {temp:.10g} C lies outside {low:g} C to {high:g} C")
    if abs(temp - round(temp)) > 1e-9:
        raise CornerError(f"temperature {temp:.10g} C is not a whole degree, which the corner name needs")
    return Corner(process, round(vdd, 2), float(round(temp)))
