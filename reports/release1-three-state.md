# Release 1 three-state cell

Figures below come from the run `ogleak 0.1.0 run 2026-12-20T14:09:28Z` started by `make libs`
(command `ogleak run --workers 6`, 75 sessions, 3002 s on six workers of an 8-core machine) and
from the signoff runs on its libraries. The CI sample that started in the same second
(command `ogleak run --ci --workers 2`, 25 sessions, 1368 s) carries the same run name and wrote
`lib/`; its figures agree with those of `make libs` wherever both have them. einvp_1 is written
in both kits at the six signed-off corners, with function, `three_state`, leakage of every state,
pin capacitances (Z with TE low), combinational, `three_state_enable` and `three_state_disable`
tables, and at the 18 proof corners with its pins and capacitances.

## signoff

| configuration | verdict | einvp_1 items | einvp_1 items open |
|---|---|---|---|
| `ogleak-hd` | SIGNOFF OPEN | 147 | 1 |
| `ogleak-hdll` | SIGNOFF OPEN | 147 | 4 |
| `shipped-hd` | SIGNOFF PASS | all passed | none |
| `shipped-hdll` | SIGNOFF OPEN | all but one | 1 |
| `ci-hd` | SIGNOFF PASS (rebuilt 4 of 4, faults 2 of 2) | all passed | none |
| `ci-hdll` | SIGNOFF OPEN | all but one | 1 |

The liberty items (OpenSTA reads each library without a warning, Yosys reads it, pins, functions
and `three_state` agree) and the logic items pass in every configuration. Every open item is an
enable of Z falling with A high, and each stands on `signoff/pending` as a fault of signoff.
signoff starts an enable from a DC point with Z floating and pulls Z to the rail for 1.5 ns, so
the node between the two NMOS of the stack has not reached the level that a bus held at the rail
leaves it at. Started from the held bus, signoff's own deck of each item comes within 1.6% of the
table's value, and a delay at a grid point gives it exactly:

| item | table | signoff | signoff's deck from a held bus | that node, signoff's start and held |
|---|---|---|---|---|
| hdll tt_025C_1v80 delay, slew 46.8 ps, 0.4 fF | 31.13 ps | 28.96 ps | 31.13 ps | 1.10 V, 1.50 V |
| hdll ss_125C_1v60 delay, slew 46.8 ps, 0.4 fF | 46.73 ps | 44.16 ps | 46.73 ps | 0.94 V, 1.23 V |
| hdll ss_125C_1v60 slew between points, 193.5 ps, 0.626 fF | 47.48 ps | 50.57 ps | 47.55 ps | 0.94 V, 1.23 V |
| hdll tt_150C_1v80 slew between points, 468 ps, 0.654 fF | 76.32 ps | 81.96 ps | 77.27 ps | 1.20 V, 1.42 V |
| hd ss_125C_1v60 slew between points, 1131 ps, 3.495 fF | 182.4 ps | 192.6 ps | 185.4 ps | 0.97 V, 1.24 V |

The second simulation of two enable entries of hdll tt_025C_1v80 from a held bus, with a deck of
its own, agrees with the tables within 0.03% (`tests/test_enable_second.py`).

## Leakage with Z held

I(Z) is positive into the cell. The `leakage_power` group of a state with TE low is the mean of
the low hold's VPWR and VPB power and the high hold's VPWR and VPB power plus VDD times I(Z) at
VDD.

| kit | corner | state | I(Z), Z at 0 V | I(Z), Z at VDD | VDD times I(Z) at VDD | leakage_power |
|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | !A&!TE | -1.5324e-13 A | 5.0550e-15 A | 9.0990e-15 W | 1.6917e-13 W |
| hd | tt_025C_1v80 | A&!TE | -1.5061e-12 A | 3.5576e-14 A | 6.4036e-14 W | 1.4142e-12 W |
| hd | tt_n40C_1v80 | !A&!TE | -2.6618e-14 A | 1.9863e-16 A | 3.5753e-16 W | 2.4823e-14 W |
| hd | tt_n40C_1v80 | A&!TE | -1.4993e-12 A | 5.3603e-16 A | 9.6485e-16 W | 1.3505e-12 W |
| hd | tt_125C_1v80 | !A&!TE | -1.7942e-10 A | 1.6079e-11 A | 2.8942e-11 W | 1.9754e-10 W |
| hd | tt_125C_1v80 | A&!TE | -4.9805e-11 A | 3.4754e-11 A | 6.2558e-11 W | 9.7697e-11 W |
| hd | ff_125C_1v95 | !A&!TE | -3.1788e-09 A | 2.3728e-11 A | 4.6270e-11 W | 3.2173e-09 W |
| hd | ff_125C_1v95 | A&!TE | -2.6220e-10 A | 6.6211e-11 A | 1.2911e-10 W | 4.1503e-10 W |
| hd | ss_125C_1v60 | !A&!TE | -3.3973e-11 A | 1.2346e-11 A | 1.9753e-11 W | 4.7811e-11 W |
| hd | ss_125C_1v60 | A&!TE | -1.9797e-11 A | 2.8434e-11 A | 4.5495e-11 W | 4.9341e-11 W |
| hd | tt_150C_1v80 | !A&!TE | -7.7363e-10 A | 7.4123e-11 A | 1.3342e-10 W | 8.5643e-10 W |
| hd | tt_150C_1v80 | A&!TE | -2.3847e-10 A | 1.6608e-10 A | 2.9895e-10 W | 4.5755e-10 W |
| hdll | tt_025C_1v80 | !A&!TE | -3.2287e-14 A | 5.5745e-15 A | 1.0034e-14 W | 6.0777e-14 W |
| hdll | tt_025C_1v80 | A&!TE | -3.3225e-13 A | 3.6220e-14 A | 6.5196e-14 W | 3.5828e-13 W |
| hdll | tt_n40C_1v80 | !A&!TE | -5.5777e-15 A | 1.9863e-16 A | 3.5753e-16 W | 5.8929e-15 W |
| hdll | tt_n40C_1v80 | A&!TE | -3.2902e-13 A | 5.3690e-16 A | 9.6641e-16 W | 2.9731e-13 W |
| hdll | tt_125C_1v80 | !A&!TE | -4.7978e-11 A | 1.8256e-11 A | 3.2861e-11 W | 8.1204e-11 W |
| hdll | tt_125C_1v80 | A&!TE | -2.4526e-11 A | 4.3925e-11 A | 7.9066e-11 W | 8.3200e-11 W |
| hdll | ff_125C_1v95 | !A&!TE | -1.6536e-10 A | 2.8469e-11 A | 5.5515e-11 W | 2.8382e-10 W |
| hdll | ff_125C_1v95 | A&!TE | -5.9399e-11 A | 7.5293e-11 A | 1.4682e-10 W | 2.2616e-10 W |
| hdll | ss_125C_1v60 | !A&!TE | -2.5286e-11 A | 1.3727e-11 A | 2.1963e-11 W | 4.1966e-11 W |
| hdll | ss_125C_1v60 | A&!TE | -1.6223e-11 A | 3.7646e-11 A | 6.0234e-11 W | 5.3851e-11 W |
| hdll | tt_150C_1v80 | !A&!TE | -2.3028e-10 A | 8.2669e-11 A | 1.4880e-10 W | 3.7511e-10 W |
| hdll | tt_150C_1v80 | A&!TE | -1.2636e-10 A | 2.1722e-10 A | 3.9100e-10 W | 4.0268e-10 W |

The read-back passed on all 28 libraries: every held state's group, the pg currents and gate
leakage of each hold within the printed digits, and I(Z) of each hold, taken by Kirchhoff's law from
the written currents, within the session's Kirchhoff bound. The high hold's I(Z) at -40 C (about
2e-16 A) lies below the 1e-15 A floor, and the check of states below the floor judged the four
high holds at tt_n40C_1v80 below it at gmin 1e-16 and 1e-17 (VPWR and VPB 4.051e-16 A to
4.059e-16 A and 1.119e-16 A to 1.136e-16 A). A second deck of its own gives I(Z) of both holds of hd A&!TE at tt 1.80 V 125 C
as -49.8054 pA and +34.7543 pA against the session's -49.8054 pA and +34.7545 pA
(`tests/test_three_state_second.py`).

einvp_1 misses the kit's leakage by a median above 50% at every proof corner of both kits (hd
tt_025C_1v80 154.1%, hdll tt_025C_1v80 223.9%, and from 79.5% at hd tt_100C_1v80 to 2190.5% at
hd ff_n40C_1v95), so its leakage is left out there, as for the other cells of this release. Its
rows on `signoff/pending` give every median.

## Disable arcs

The written `three_state_disable` tables against the separate ngspice run, at the middle grid slew
and at the centre of the last slew interval, both edges, bound 5% or 2 ps. `rise` is 0 to Z
(A high) and `fall` is 1 to Z (A low).

| kit | corner | worst share of the bound | at | table | separate run |
|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 0.046 | fall, 1366 ps | 339.406 ps | 340.186 ps |
| hd | tt_n40C_1v80 | 0.058 | fall, 1366 ps | 393.843 ps | 394.987 ps |
| hd | tt_125C_1v80 | 0.039 | fall, 1366 ps | 289.651 ps | 290.216 ps |
| hd | ff_125C_1v95 | 0.004 | fall, 1483 ps | 285.865 ps | 285.920 ps |
| hd | ss_125C_1v60 | 0.406 | fall, 1131 ps | 406.825 ps | 415.248 ps |
| hd | tt_150C_1v80 | 0.039 | fall, 1366 ps | 281.315 ps | 281.862 ps |
| hdll | tt_025C_1v80 | 0.047 | fall, 1366 ps | 345.130 ps | 345.944 ps |
| hdll | tt_n40C_1v80 | 0.049 | fall, 1366 ps | 378.634 ps | 379.562 ps |
| hdll | tt_125C_1v80 | 0.038 | fall, 1366 ps | 313.312 ps | 313.916 ps |
| hdll | ff_125C_1v95 | 0.014 | rise, 468 ps | 50.330 ps | 50.294 ps |
| hdll | ss_125C_1v60 | 0.427 | fall, 1131 ps | 420.129 ps | 429.302 ps |
| hdll | tt_150C_1v80 | 0.038 | fall, 1366 ps | 308.145 ps | 308.733 ps |

Every one of the 48 points passes. The grid points agree within 0.04 ps, so what remains at the
interval centres is the table's straight line between slews. The full list is in
`build/reports/characterise.md` of the run.

Against the kit's own disable tables at tt_025C_1v80, every entry of both edges:

| kit | median error, both edges | 0 to Z alone | 1 to Z alone | bound |
|---|---|---|---|---|
| hd | 21.8% | 41.6% | 21.5% | 25% over both edges |
| hdll | 14.9% | 27.3% | 14.6% | 25% over both edges |

Both pass the bound, which the architecture sets over the delays of both edges. The 0 to Z edge
alone misses the kit by more, because under a slow TE ramp the NMOS stack has nearly turned off
when TE reaches 50%: its delay falls with the slew and turns negative (hd tt_n40C_1v80 -56.0 ps
at 1366 ps, hd ss_125C_1v60 -41.2 ps at 1131 ps), where the kit's grows with the slew (design
review V2).

## Pin capacitance

| kit | Z with TE low, tt_025C_1v80 | kit | TE fall | kit |
|---|---|---|---|---|
| hd | 2.283 fF (rise 2.305, fall 2.262) | 1.926 fF | 1.801 fF | 2.504 fF |
| hdll | 2.448 fF (rise 2.399, fall 2.498) | 1.920 fF | 1.817 fF | 2.462 fF |

With einvp_1, the median error of the 46 input pin capacitances against the kit at tt_025C_1v80 is
17.5% (hd) and 14.8% (hdll). The largest in both kits is the TE fall capacitance of einvp_1, which
is taken from the disable transients with Z held at VDD/2. A second deck of its own gives the hd Z
capacitance as 2.30461 fF rise and 2.26198 fF fall against 2.30500 fF and 2.26196 fF.

## Budget

einvp_1 takes six sessions of the 60 (both kits, three processes): 7,865 of the 77,525 transients,
with the ff grids grown to 13 by 14 (hd) and 12 by 14 (hdll) slews and loads, because the enable
of Z falling under slow ramps and light loads bends sharply in both axes. Its sessions took 543 s
(hd tt), 510 s (hdll tt), 375 s and 352 s (ff) and 217 s each (ss). Refinement may now add up to 4
rounds and 17 points per axis; no other cell's grid grew. The separate disable run adds one model
load of about 10 s per written library with disable tables (12 in this run), which stands on the
pending list with the floor check's loads. The kit medians of delays and slews that signoff
reports at tt_025C_1v80 are 5.46% (hd) and 6.69% (hdll).
