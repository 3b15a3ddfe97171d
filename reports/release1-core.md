# Release 1 core: direct leakage characterisation

Figures below come from the run `ogleak 0.1.0 run 2026-12-19T20:32:16Z`, started by `make libs`
on an 8-core machine with eight workers and an empty run cache, and from the two signoff runs
that `make libs` made after it. The run wrote 12 libraries (both kits, six corners) of nine
cells: inv_1, buf_1, nand2_1, nor2_1, nand3_1, nor3_1, a21oi_2, o21ai_1 and mux2i_1. einvp_1 is
not built yet. The netlists carry the junction areas of the kit layout, and every session ran at
gmin 1e-16 and abstol 1e-16.

| figure | value |
|---|---|
| ngspice sessions | 54 (9 cells, 2 kits, 3 process sections) |
| model loads | 54, none from the cache |
| characterisation wall time | 50 s |
| `make libs` wall time, both signoff runs included | 72 s |
| read-back | 12 libraries, 260 figures each, all within 5% or 1 pA (worst 9.5e-07 of the bound) |
| netlist check | all ten hd cells equal to the kit SPICE view |
| junction areas | all 18 written netlists equal to the extraction in area and perimeter sums |

## signoff

| configuration | verdict | items |
|---|---|---|
| `ogleak-hd` | SIGNOFF OPEN | liberty 186 of 192 (einvp_1 absent at six corners), logic 54 of 54, arcs 183 of 188 |
| `ogleak-hdll` | SIGNOFF OPEN | liberty 186 of 192 (einvp_1 absent at six corners), logic 54 of 54, arcs 191 of 194 |
| `ci-hd` | SIGNOFF OPEN | liberty: einvp_1 absent at both corners; rebuilt 4 of 4, arcs 27 of 27 and both faults passed |
| `ci-hdll` | SIGNOFF OPEN | liberty: einvp_1 absent at both corners; logic 8 of 8 and arcs 27 of 27 passed |

The eight arcs items that failed are leakage states of about 3e-16 A at tt_n40C_1v80, below the
1e-15 A floor, where signoff's own figure depends on its linear solver. They stand on
`signoff/pending` as faults of signoff. Every other arcs item is a leakage state or mean, because
the libraries hold no timing tables yet. signoff notes every timing arc as left out.

The `ci-hd` and `ci-hdll` rows come from `.ci/run` on a clean clone with an empty HOME, pinned to
two cores (`taskset -c 0,1`), which passed in 148 s in all: installation, 197 unit tests, the CI
sample with 16 model loads in 59 s, both signoff runs and the two planted faults. In a clone signoff judges the lock check not applicable, because no copy of the
locked originals lies beside it. In the working tree the lock check passed.

## nand3_1 leakage

Power of VPWR and VPB together, in pW, read back from the written libraries.

| kit | corner | least state | least | A&B&C | mean |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | !A&!B&!C | 0.005497 | 8.398 | 1.08 |
| hd | tt_n40C_1v80 | !A&!B&!C | 0.0007166 | 8.096 | 1.013 |
| hd | tt_125C_1v80 | !A&!B&!C | 24.72 | 1131 | 173.3 |
| hd | ff_125C_1v95 | !A&!B&!C | 34.11 | 28510 | 3628 |
| hd | ss_125C_1v60 | !A&!B&!C | 18.37 | 115.1 | 36.6 |
| hd | tt_150C_1v80 | !A&!B&!C | 121.4 | 4678 | 732.8 |
| hdll | tt_025C_1v80 | !A&!B&!C | 0.005856 | 1.836 | 0.2596 |
| hdll | tt_n40C_1v80 | !A&!B&!C | 0.0007166 | 1.777 | 0.2231 |
| hdll | tt_125C_1v80 | !A&!B&!C | 27.37 | 205.6 | 60.29 |
| hdll | ff_125C_1v95 | !A&!B&!C | 37.76 | 1012 | 193.8 |
| hdll | ss_125C_1v60 | !A&!B&!C | 20.37 | 56.68 | 31.6 |
| hdll | tt_150C_1v80 | !A&!B&!C | 134.5 | 882 | 273 |

Without junction areas the least state of hd nand3_1 at tt_125C_1v80 read 1.414 pW, 17.5 times
low (design review S1).

## Run after the repairs

Figures below come from the run `ogleak 0.1.0 run 2026-12-19T22:20:02Z`, started by `make libs`
on the same 8-core machine with eight workers, every session run afresh because the cache key now holds the rules that judge a log, and from the two signoff
runs after it. The libraries hold the same cells and corners as above.

| figure | value |
|---|---|
| ngspice sessions | 66: the 54 leakage sessions and 12 sessions of states below the floor |
| characterisation wall time | 104 s |
| read-back | 12 libraries, 549 figures each (`leakage_power`, `pg_current`, `gate_leakage`, `cell_leakage_power`), all equal to the session within 1e-7, worst 0.48 of that bound |
| states below the floor | 34, all at tt_n40C_1v80 (17 per kit), from 2.9e-16 A to 9.5e-16 A at gmin 1e-16 and from 8.7e-18 A to 3.1e-16 A at gmin 1e-17 |
| convergence fallbacks | none |

| configuration | verdict | items |
|---|---|---|
| `ogleak-hd` | SIGNOFF OPEN | lock 2 of 2, liberty 186 of 192 (einvp_1 absent at six corners), logic 54 of 54, arcs 183 of 188 |
| `ogleak-hdll` | SIGNOFF OPEN | lock 2 of 2, liberty 186 of 192 (einvp_1 absent at six corners), logic 54 of 54, arcs 191 of 194 |

The eight arcs items that fail are the same leakage states at tt_n40C_1v80. Each stands on
`signoff/pending` with its own figures at both gmin values and signoff's figure with KLU and
with SPARSE, and the check of states below the floor stands in for them.
