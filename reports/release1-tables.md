# Release 1 timing tables

Figures below come from the run `ogleak 0.1.0 run 2026-12-20T00:56:52Z`, started by `make libs`
on an 8-core machine with six workers, and from the two signoff runs that `make libs` made after
it. The CI sample `ogleak 0.1.0 run 2026-12-20T00:56:53Z` (two workers) ran beside it for its
first eleven minutes, so eight cores were in use then. The run wrote 12 libraries (both kits,
six corners) of nine cells with leakage, pin capacitances and NLDM delay and transition tables:
inv_1, buf_1, nand2_1, nor2_1, nand3_1, nor3_1, a21oi_2, o21ai_1 and mux2i_1. einvp_1 is not built
yet.

| figure | value |
|---|---|
| ngspice sessions | 66: 54 (9 cells, 2 kits, 3 process sections) and 12 of the check of states below the floor |
| model loads | 58 run, and 8 ff sessions from the cache, which the CI sample had run from the same decks |
| transients | 65,097 run, and 3,664 in the eight cached ff sessions |
| mean transient time | 184 ms (11,976 s of transient time over the 65,097 run) |
| characterisation wall time | 2,269 s on 6 workers |
| `make libs` wall time, both signoff runs included | 2,323 s |
| largest session | 88 MB peak for its ngspice process and 95 MB for its Python worker |
| all workers | 1.45 GB at most, for the six workers of this run and the two of the CI sample together |
| read-back | 12 libraries, all within the printed digits |
| floor check | 34 states below 1e-15 A, all below it at gmin 1e-16 and 1e-17 |
| cells left out | none |

Memory was read from `VmHWM` and `VmRSS` in `/proc` of every ngspice and `ogleak run` process
every 2 s for the whole run, so a peak shorter than 2 s at the end of a process could be missed.

## signoff

| configuration | verdict | items |
|---|---|---|
| `ogleak-hd` | SIGNOFF OPEN | liberty 186 of 192 (einvp_1 absent at six corners), logic 54 of 54, reference passed, arcs 1,365 of 1,370 |
| `ogleak-hdll` | SIGNOFF OPEN | liberty 186 of 192 (einvp_1 absent at six corners), logic 54 of 54, reference passed, arcs 1,379 of 1,382 |
| `ci-hd` | SIGNOFF OPEN | liberty: einvp_1 absent at both corners; rebuilt 4 of 4, logic 8 of 8, reference passed, arcs 153 of 153, both faults passed |
| `ci-hdll` | SIGNOFF OPEN | liberty: einvp_1 absent at both corners; logic 8 of 8, reference passed, arcs 153 of 153 |

The eight arcs items that fail are the leakage states of about 3e-16 A at tt_n40C_1v80 that stand
on `signoff/pending` as faults of signoff. Every delay, slew and capacitance item passes. The
`ci-hd` and `ci-hdll` rows come from the signoff runs on `build/ci` of the CI sample run above.

| configuration | kit median of delays and slews at tt_025C_1v80 | entries | furthest cell |
|---|---|---|---|
| `ogleak-hd` | 5.25% (at most 25%) | 4,252 | a21oi_2, 14.4% |
| `ogleak-hdll` | 6.42% (at most 25%) | 3,448 | a21oi_2, 14.9% |
| `ci-hd` | 4.92% (at most 25%) | 1,464 | nand3_1, 8.46% |
| `ci-hdll` | 5.35% (at most 25%) | 1,152 | nand3_1, 9.7% |

signoff compares with the kit only at tt_025C_1v80, because the kit ships no library at the other
signed-off corners. The netlists carry the junction areas of the kit layout and no wiring
parasitics, so the bound for plain netlists applies.

The worst arcs items, as a share of the allowance of 5% or 2 ps:

| configuration | at a grid point | between grid points |
|---|---|---|
| `ogleak-hd` | 0.13, hd ss_125C_1v60 inv_1 A-Y rise slew (91.85 ps against 92.46 ps) | 0.89, hd ff_125C_1v95 mux2i_1 S-Y fall delay of the negative_unate group (209.2 ps against 219.0 ps) |
| `ogleak-hdll` | 0.16, hdll tt_n40C_1v80 nand3_1 A-Y rise slew (71.91 ps against 72.48 ps) | 0.80, hdll tt_025C_1v80 nand3_1 A-Y rise slew (250.8 ps against 261.3 ps) |

## Grids

Each grid was chosen at the first corner of its process (tt_025C_1v80, ss_125C_1v60,
ff_125C_1v95) and used at every corner of that process. Every grid starts from 7 slews (8 ps to
1.6 ns) and 7 loads (0.4 fF to the heaviest load below), and the worst between-point error is
the largest error at an interval centre of the final grid, as a share of 5% or 2 ps. The
transients are those of the whole session, every corner of the process included.

| kit | cell | process | slews by loads | heaviest load | worst between-point error | transients |
|---|---|---|---|---|---|---|
| hd | a21oi_2 | ff | 10 by 11 | 203.0 fF | 0.65 | 2330 |
| hd | a21oi_2 | ss | 7 by 7 | 117.0 fF | 0.97 | 880 |
| hd | a21oi_2 | tt | 9 by 11 | 161.0 fF | 0.75 | 5150 |
| hd | buf_1 | ff | 7 by 7 | 154.0 fF | 0.75 | 176 |
| hd | buf_1 | ss | 7 by 7 | 95.4 fF | 0.54 | 176 |
| hd | buf_1 | tt | 7 by 7 | 128.0 fF | 0.73 | 476 |
| hd | inv_1 | ff | 10 by 11 | 179.0 fF | 0.73 | 442 |
| hd | inv_1 | ss | 8 by 8 | 124.0 fF | 0.90 | 258 |
| hd | inv_1 | tt | 9 by 11 | 163.0 fF | 0.74 | 1036 |
| hd | mux2i_1 | ff | 7 by 7 | 100.0 fF | 0.94 | 1056 |
| hd | mux2i_1 | ss | 7 by 7 | 56.7 fF | 0.75 | 1062 |
| hd | mux2i_1 | tt | 7 by 7 | 79.1 fF | 0.94 | 2856 |
| hd | nand2_1 | ff | 8 by 9 | 178.0 fF | 0.73 | 592 |
| hd | nand2_1 | ss | 8 by 8 | 111.0 fF | 0.87 | 504 |
| hd | nand2_1 | tt | 9 by 11 | 162.0 fF | 0.66 | 2048 |
| hd | nand3_1 | ff | 7 by 7 | 148.0 fF | 0.98 | 528 |
| hd | nand3_1 | ss | 7 by 7 | 74.7 fF | 0.91 | 528 |
| hd | nand3_1 | tt | 8 by 8 | 136.0 fF | 0.86 | 1944 |
| hd | nor2_1 | ff | 10 by 12 | 103.0 fF | 0.86 | 1044 |
| hd | nor2_1 | ss | 7 by 7 | 59.0 fF | 0.86 | 354 |
| hd | nor2_1 | tt | 8 by 11 | 81.3 fF | 0.91 | 1840 |
| hd | nor3_1 | ff | 11 by 11 | 69.9 fF | 0.83 | 1651 |
| hd | nor3_1 | ss | 7 by 7 | 37.4 fF | 0.79 | 531 |
| hd | nor3_1 | tt | 8 by 10 | 52.9 fF | 0.83 | 2469 |
| hd | o21ai_1 | ff | 8 by 12 | 101.0 fF | 0.74 | 2080 |
| hd | o21ai_1 | ss | 7 by 7 | 57.9 fF | 0.83 | 882 |
| hd | o21ai_1 | tt | 8 by 9 | 80.3 fF | 0.76 | 3640 |
| hdll | a21oi_2 | ff | 10 by 11 | 133.0 fF | 0.66 | 2210 |
| hdll | a21oi_2 | ss | 7 by 7 | 72.9 fF | 0.88 | 881 |
| hdll | a21oi_2 | tt | 9 by 10 | 108.0 fF | 0.80 | 4670 |
| hdll | buf_1 | ff | 7 by 7 | 110.0 fF | 0.99 | 176 |
| hdll | buf_1 | ss | 7 by 7 | 62.4 fF | 0.51 | 177 |
| hdll | buf_1 | tt | 7 by 7 | 87.4 fF | 0.72 | 476 |
| hdll | inv_1 | ff | 10 by 11 | 139.0 fF | 0.73 | 454 |
| hdll | inv_1 | ss | 7 by 7 | 79.9 fF | 0.90 | 176 |
| hdll | inv_1 | tt | 9 by 10 | 115.0 fF | 0.83 | 928 |
| hdll | mux2i_1 | ff | 7 by 7 | 64.9 fF | 0.99 | 1057 |
| hdll | mux2i_1 | ss | 7 by 7 | 34.8 fF | 0.68 | 1062 |
| hdll | mux2i_1 | tt | 7 by 7 | 52.3 fF | 0.86 | 2862 |
| hdll | nand2_1 | ff | 8 by 11 | 138.0 fF | 0.74 | 768 |
| hdll | nand2_1 | ss | 7 by 7 | 78.9 fF | 0.94 | 352 |
| hdll | nand2_1 | tt | 8 by 11 | 114.0 fF | 0.74 | 1812 |
| hdll | nand3_1 | ff | 7 by 7 | 110.0 fF | 0.93 | 528 |
| hdll | nand3_1 | ss | 7 by 7 | 55.4 fF | 0.81 | 531 |
| hdll | nand3_1 | tt | 7 by 7 | 102.0 fF | 0.97 | 1428 |
| hdll | nor2_1 | ff | 9 by 12 | 67.5 fF | 0.98 | 928 |
| hdll | nor2_1 | ss | 7 by 7 | 37.2 fF | 0.80 | 354 |
| hdll | nor2_1 | tt | 8 by 10 | 54.6 fF | 0.84 | 1646 |
| hdll | nor3_1 | ff | 10 by 11 | 43.2 fF | 0.75 | 1491 |
| hdll | nor3_1 | ss | 7 by 7 | 22.9 fF | 0.77 | 531 |
| hdll | nor3_1 | tt | 8 by 8 | 34.6 fF | 0.83 | 1953 |
| hdll | o21ai_1 | ff | 8 by 9 | 66.2 fF | 0.88 | 1510 |
| hdll | o21ai_1 | ss | 7 by 7 | 35.9 fF | 0.69 | 885 |
| hdll | o21ai_1 | tt | 7 by 7 | 53.4 fF | 0.92 | 2382 |

## Second simulations

`tests/test_timing_second.py` compares the tables with decks written apart from ogleak at tt 1.80 V
25 C, within 2% or 1 ps. The figures below are the tables of the CI sample sessions of
`ogleak 0.1.0 run 2026-12-20T00:56:53Z`, which the test reads from the cache, against those decks.

| kit | cell | point | figure | table | deck |
|---|---|---|---|---|---|
| hd | inv_1 | slew 113 ps, load 2.96 fF | Y fall delay | 51.848 ps | 51.848 ps |
| hd | inv_1 | slew 113 ps, load 2.96 fF | Y rise delay | 78.082 ps | 78.082 ps |
| hd | inv_1 | slew 113 ps, load 2.96 fF | Y fall transition | 35.168 ps | 35.167 ps |
| hdll | inv_1 | grid point (3, 3) | Y fall transition | 46.954 ps | 35.213 ps / 0.75 = 46.951 ps |
| hdll | inv_1 | grid point (3, 3) | Y rise transition | 77.639 ps | 58.224 ps / 0.75 = 77.632 ps |
| hd | buf_1 | slew 1.6 ns, load 0.4 fF | X fall transition | 36.897 ps | 36.895 ps |
| hd | buf_1 | slew 1.6 ns, load 0.4 fF | X rise transition | 41.596 ps | 41.578 ps |

The hdll deck drives a ramp whose 20% to 80% time is 0.75 times the index slew. Before design
review T8 was fixed, the hd buf_1 library of `ogleak 0.1.0 run 2026-12-20T00:17:10Z` wrote 44.08 ps
for the X fall transition at that point.

## Run after the repairs of the session and the pin capacitance

Figures below come from the run `ogleak 0.1.0 run 2026-12-20T10:48:38Z`, started by `make libs`
on the 8-core machine with six workers and an empty session cache, and from the four signoff runs
that `make libs` made after it. Every operating point above the floor was finished at the default
`vntol`, and each pin capacitance is the charge over the input ramp alone, per edge (reference
manual, sections Leakage session and Timing tables). The CI sample run, the unit tests and a
clean-clone `.ci/run` on two cores shared the machine with it for part of the time, so its times
are not those of an idle machine.

| figure | value |
|---|---|
| ngspice sessions | 67 leakage and timing sessions, each a model load |
| transients | 69660 |
| transient time | 11939 s, 171.4 ms per transient |
| characterisation wall time | 2318 s on 6 workers |
| libraries | 28 (12 signed-off, 16 proof corners) |
| points that kept their 10 mV solution | none |
| floor check | 42 states below 1e-15 A |

| configuration | verdict | items | kit median of delays and slews at tt_025C_1v80 |
|---|---|---|---|
| `ogleak-hd` | SIGNOFF OPEN | liberty 186 of 192, logic 54 of 54, arcs 1333 of 1338 (pin capacitance 126 of 126) | 5.25% |
| `ogleak-hdll` | SIGNOFF OPEN | liberty 186 of 192, logic 54 of 54, arcs 1346 of 1349 (pin capacitance 126 of 126) | 6.42% |
| `shipped-hd` | SIGNOFF OPEN | liberty 496 of 512, logic 144 of 144, arcs 592 of 592 (pin capacitance 336 of 336) | 5.25% |
| `shipped-hdll` | SIGNOFF OPEN | liberty 62 of 64, logic 18 of 18, arcs 218 of 218 (pin capacitance 42 of 42) | 6.42% |

The arcs items that fail are the leakage states below the floor at tt_n40C_1v80 that stand on
`signoff/pending` as `tool:` rows. signoff compares each pin capacitance with its own charge over
swing within a factor of 1.35.

### Pin capacitance against the kit

The median relative error of the written `rise_capacitance` and `fall_capacitance` of every input
pin against the kit's at tt_025C_1v80, from the run summary of `ogleak 0.1.0 run
2026-12-20T10:48:38Z` (all nine cells) and of the CI sample `ogleak 0.1.0 run 2026-12-20T10:47:58Z`
(inv_1, buf_1, nand2_1 and nand3_1):

| kit | cells | pin capacitances | median error against the kit | largest |
|---|---|---|---|---|
| hd | all nine | 42 (rise and fall of 9 cells) | 16.9% | o21ai_1 A2 fall 1.658 fF against 2.301 fF (28.0%) |
| hdll | all nine | 42 (rise and fall of 9 cells) | 14.6% | o21ai_1 A2 fall 1.727 fF against 2.293 fF (24.7%) |
| hd | CI sample | 14 (rise and fall of 4 cells) | 15.4% | buf_1 A rise 1.652 fF against 2.191 fF (24.6%) |
| hdll | CI sample | 14 (rise and fall of 4 cells) | 13.3% | buf_1 A fall 1.559 fF against 2.012 fF (22.5%) |

hd inv_1 pin A at tt_025C_1v80, in the committed CI library, before and after the charge was
taken over the input ramp alone, against the kit and the second deck of
`tests/test_timing_second.py`, which integrates the current of a 0 V sense source in series with
the pin over a window found from the ramp's own 10% and 90% crossings, one edge a run:

| source | rise | fall |
|---|---|---|
| `lib/` of `ogleak 0.1.0 run 2026-12-20T05:58:24Z`, charge over the whole window | 2.0842061 fF | 2.0841917 fF |
| `lib/` of `ogleak 0.1.0 run 2026-12-20T10:47:58Z`, charge over the input ramp | 2.0809111 fF | 2.0515789 fF |
| second deck at the lightest load, 0.4 fF | 2.08093 fF | 2.05156 fF |
| second deck at 60 fF | 1.79712 fF | 1.72654 fF |
| kit | 2.390 fF | 2.214 fF |

The second deck of hd mux2i_1 pin S gives 4.06020 fF rise and 3.76420 fF fall with A0 low and A1
high, and 3.91366 fF and 3.74950 fF with A0 high and A1 low. The session writes the larger of
each, 4.060788 fF and 3.764549 fF. At this corner the first side state is also the largest, so
this deck cannot tell the largest from the first; the fake runner of `tests/test_timing.py` does.
