# Kit comparison of leakage

The kits' shipped leakage values are the independent reference of release 1. Figures below
come from the characterisation run `ogleak 0.1.0 run 2026-12-20T10:48:38Z`, started by
`make libs` on an 8-core machine with six workers and an empty session cache (2318 s, 67 model
loads, 69,660 transients), in which every operating point above the floor was finished at the
default `vntol` (reference manual, section Leakage session), and from its four signoff runs. The
CI sample comes from `ogleak 0.1.0 run 2026-12-20T10:47:58Z` (two workers). Against the run
before the finish, `ogleak 0.1.0 run 2026-12-20T05:58:30Z`, no cell changed sides of the 50%
bound, and the medians that moved did so by at most 0.3 points. The figures of section Cause,
and the columns of the CDL without junction areas and of the leakage corners, come from the study
run `ogleak 0.1.0 study 2026-12-20T06:25:59Z` (`python -m ogleak.study`, three workers), which ran
102 sessions and took the other 288 from the cache of the study run before it, on the code before
the finish, and was not run again. Every session ran at gmin 1e-16 and abstol 1e-16 with the
device starts of the reference manual, section Leakage session.

A cell's figure at a proof corner is the median over its states of the relative error of the
written `leakage_power` against the shipped value of the same `when`. A corner's figure is the
median over its cells, written or left out. A cell above 50% is written at that corner without
leakage and stands on `signoff/pending` with its medians.

## The ten cells with einvp_1

The sections after this one cover nine cells and come from the runs named above. The three-state
cell einvp_1 joined in `ogleak 0.1.0 run 2026-12-20T14:09:28Z` (`make libs`, six workers, 75
sessions) and in the CI sample that started in the same second (two workers), whose figures
follow. The nine cells' medians did not move. The gate passed on both runs. einvp_1 misses the kit
at every proof corner, so its leakage is left out there (asterisk). Only 23 of the 160 hd cell
corners and none of the 20 hdll cell corners keep their leakage.

| kit | proof corner | einvp_1 | all ten cells | cells left out | CI sample | CI cells left out |
|---|---|---|---|---|---|---|
| hd | ff_100C_1v65 | 83.8%* | 80.8% | 9 of 10 | 88.2% | 5 of 5 |
| hd | ff_100C_1v95 | 84.1%* | 81.1% | 9 of 10 | 88.5% | 5 of 5 |
| hd | ff_n40C_1v56 | 271.1%* | 73.4% | 6 of 10 | 89.6% | 5 of 5 |
| hd | ff_n40C_1v65 | 473.0%* | 75.0% | 6 of 10 | 90.5% | 5 of 5 |
| hd | ff_n40C_1v76 | 875.9%* | 76.6% | 6 of 10 | 90.7% | 5 of 5 |
| hd | ff_n40C_1v95 | 2190.5%* | 78.6% | 10 of 10 | 89.0% | 5 of 5 |
| hd | ss_100C_1v40 | 99.3%* | 99.3% | 10 of 10 | 99.3% | 5 of 5 |
| hd | ss_100C_1v60 | 99.4%* | 99.4% | 10 of 10 | 99.4% | 5 of 5 |
| hd | ss_n40C_1v28 | 86.4%* | 71.9% | 9 of 10 | 86.4% | 4 of 5 |
| hd | ss_n40C_1v35 | 100.9%* | 67.6% | 8 of 10 | 93.8% | 4 of 5 |
| hd | ss_n40C_1v40 | 109.4%* | 79.1% | 9 of 10 | 93.8% | 5 of 5 |
| hd | ss_n40C_1v44 | 114.7%* | 78.1% | 9 of 10 | 93.6% | 5 of 5 |
| hd | ss_n40C_1v60 | 204.5%* | 77.1% | 9 of 10 | 93.7% | 5 of 5 |
| hd | ss_n40C_1v76 | 501.6%* | 75.3% | 9 of 10 | 94.1% | 5 of 5 |
| hd | tt_025C_1v80 | 154.1%* | 77.8% | 10 of 10 | 75.1% | 5 of 5 |
| hd | tt_100C_1v80 | 79.5%* | 74.5% | 8 of 10 | 52.5% | 3 of 5 |
| hdll | ff_100C_1v95 | 94.8%* | 95.3% | 10 of 10 | 96.0% | 5 of 5 |
| hdll | tt_025C_1v80 | 223.9%* | 79.7% | 10 of 10 | 79.0% | 5 of 5 |

The report of that run (`build/reports/kit-leakage.md`) lists for each kit every cell of the ten
with its twin, the cell of the same name in the other kit's CDL. Every twin is present on this
machine.

## Release-1 figure

The gate passed on both runs of 2026-12-20T10:48:38Z and 10:47:58Z: every library written at a proof corner holds leakage only for
cells within 50%, read back from the file, and every cell and emptied corner that misses stands
on `signoff/pending` within a point of the median measured. Beside the figure stand the CDL
without junction areas and the PDK's leakage corners (`libs.tech/ngspice/corners/leak.spice` at
ss and ff, `corners/tt/leak.spice` at tt), from the study run. Neither is a written library.

| kit | proof corner | all cells | cells left out | CI sample | CI cells left out | CDL without junction areas, all cells | leakage corner, all cells |
|---|---|---|---|---|---|---|---|
| hd | ff_100C_1v65 | 77.7% | 8 of 9 | 88.7% | 4 of 4 | 77.8% | 32.5% |
| hd | ff_100C_1v95 | 78.1% | 8 of 9 | 88.9% | 4 of 4 | 78.2% | 31.8% |
| hd | ff_n40C_1v56 | 57.9% | 5 of 9 | 89.3% | 4 of 4 | 60.6% | 23.0% |
| hd | ff_n40C_1v65 | 61.2% | 5 of 9 | 89.7% | 4 of 4 | 54.5% | 21.3% |
| hd | ff_n40C_1v76 | 64.3% | 5 of 9 | 89.8% | 4 of 4 | 48.2% | 19.6% |
| hd | ff_n40C_1v95 | 68.2% | 9 of 9 | 89.0% | 4 of 4 | 51.9% | 16.8% |
| hd | ss_100C_1v40 | 99.4% | 9 of 9 | 99.1% | 4 of 4 | 99.7% | 33.8% |
| hd | ss_100C_1v60 | 99.4% | 9 of 9 | 99.2% | 4 of 4 | 99.7% | 32.7% |
| hd | ss_n40C_1v28 | 68.8% | 8 of 9 | 82.8% | 3 of 4 | 75.5% | 27.8% |
| hd | ss_n40C_1v35 | 65.1% | 7 of 9 | 82.0% | 3 of 4 | 71.1% | 22.4% |
| hd | ss_n40C_1v40 | 67.4% | 8 of 9 | 92.3% | 4 of 4 | 66.5% | 26.8% |
| hd | ss_n40C_1v44 | 65.7% | 8 of 9 | 92.1% | 4 of 4 | 62.2% | 26.0% |
| hd | ss_n40C_1v60 | 61.0% | 8 of 9 | 93.4% | 4 of 4 | 45.7% | 22.2% |
| hd | ss_n40C_1v76 | 58.5% | 8 of 9 | 93.1% | 4 of 4 | 30.4% | 19.6% |
| hd | tt_025C_1v80 | 75.1% | 9 of 9 | 73.2% | 4 of 4 | 68.5% | 47.9% |
| hd | tt_100C_1v80 | 69.4% | 7 of 9 | 50.2% | 2 of 4 | 83.7% | 32.1% |
| hdll | ff_100C_1v95 | 95.9% | 9 of 9 | 96.2% | 4 of 4 | 96.3% | 40.7% |
| hdll | tt_025C_1v80 | 79.6% | 9 of 9 | 76.6% | 4 of 4 | 69.4% | 66.0% |

Release 1 cannot be cut on these figures. Only 23 of the 144 hd cell corners and none of the 18
hdll cell corners keep their leakage: a21oi_2 at the two ff 100 C corners and three ff -40 C
corners, mux2i_1 at eight cold ss and ff corners, nor2_1 and nor3_1 at three ff -40 C corners,
buf_1 at two ss -40 C corners and tt_100C_1v80, and nand3_1 at tt_100C_1v80. At tt_025C_1v80, which is also
a signed-off corner, every cell of both kits is left out, and so are the committed CI libraries
of that corner in `lib/`.

The signed-off corners other than tt_025C_1v80 keep every cell's leakage, because the kit ships
no values there. Each of their libraries names in a header comment the cells that the proof
corners of its process leave out, with their medians.

## Medians per cell

Left-out cells are marked with an asterisk.

hd:

| proof corner | a21oi_2 | buf_1 | inv_1 | mux2i_1 | nand2_1 | nand3_1 | nor2_1 | nor3_1 | o21ai_1 |
|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 30.5% | 77.3%* | 89.2%* | 77.7%* | 91.3%* | 88.2%* | 74.7%* | 64.0%* | 93.4%* |
| ff_100C_1v95 | 32.6% | 78.1%* | 89.2%* | 77.4%* | 91.7%* | 88.5%* | 74.0%* | 64.4%* | 93.6%* |
| ff_n40C_1v56 | 37.3% | 866.4%* | 57.9%* | 33.8% | 89.0%* | 89.6%* | 46.2% | 43.2% | 95.6%* |
| ff_n40C_1v65 | 41.6% | 1644.6%* | 61.2%* | 39.0% | 88.9%* | 90.5%* | 43.7% | 41.4% | 95.7%* |
| ff_n40C_1v76 | 46.0% | 3176.8%* | 64.3%* | 43.9% | 88.9%* | 90.7%* | 45.5% | 45.7% | 95.5%* |
| ff_n40C_1v95 | 52.4%* | 7899.1%* | 68.2%* | 51.1%* | 88.9%* | 89.0%* | 52.1%* | 52.2%* | 95.0%* |
| ss_100C_1v40 | 99.6%* | 99.7%* | 99.4%* | 99.6%* | 98.9%* | 96.4%* | 99.6%* | 98.7%* | 99.2%* |
| ss_100C_1v60 | 99.6%* | 99.8%* | 99.4%* | 99.7%* | 99.0%* | 96.5%* | 99.6%* | 98.7%* | 99.3%* |
| ss_n40C_1v28 | 64.1%* | 32.9% | 75.0%* | 57.7%* | 92.9%* | 90.6%* | 68.8%* | 67.0%* | 95.1%* |
| ss_n40C_1v35 | 61.9%* | 34.2% | 70.2%* | 46.9% | 94.3%* | 93.8%* | 65.1%* | 63.6%* | 97.1%* |
| ss_n40C_1v40 | 60.2%* | 111.7%* | 67.4%* | 40.6% | 93.8%* | 90.8%* | 63.2%* | 61.3%* | 95.5%* |
| ss_n40C_1v44 | 59.4%* | 197.8%* | 65.7%* | 36.7% | 93.6%* | 90.6%* | 62.0%* | 60.8%* | 95.5%* |
| ss_n40C_1v60 | 56.2%* | 874.9%* | 61.0%* | 26.8% | 93.7%* | 93.2%* | 58.1%* | 57.1%* | 97.0%* |
| ss_n40C_1v76 | 53.0%* | 2421.5%* | 58.5%* | 21.3% | 94.1%* | 92.1%* | 55.0%* | 53.7%* | 96.7%* |
| tt_025C_1v80 | 113.3%* | 135.6%* | 65.9%* | 66.7%* | 71.3%* | 75.1%* | 80.5%* | 81.6%* | 75.1%* |
| tt_100C_1v80 | 82.4%* | 47.9% | 69.4%* | 91.1%* | 52.5%* | 43.9% | 92.7%* | 88.0%* | 59.0%* |

hdll:

| proof corner | a21oi_2 | buf_1 | inv_1 | mux2i_1 | nand2_1 | nand3_1 | nor2_1 | nor3_1 | o21ai_1 |
|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v95 | 92.1%* | 96.9%* | 96.5%* | 96.0%* | 96.0%* | 92.6%* | 94.7%* | 90.2%* | 95.9%* |
| tt_025C_1v80 | 110.4%* | 80.6%* | 65.0%* | 65.3%* | 74.1%* | 79.0%* | 79.6%* | 79.8%* | 81.1%* |

## Histogram

Proof corners per kit and cell by the cell's median error. `make libs` draws the same counts in
`build/reports/kit-leakage.png`.

| kit | cell | 0% to 10% | 10% to 25% | 25% to 50% | 50% to 75% | 75% to 90% | 90% to 100% | 100% to 200% | 200% and more |
|---|---|---|---|---|---|---|---|---|---|
| hd | a21oi_2 | 0 | 0 | 5 | 7 | 1 | 2 | 1 | 0 |
| hd | buf_1 | 0 | 0 | 3 | 0 | 2 | 2 | 3 | 6 |
| hd | inv_1 | 0 | 0 | 0 | 12 | 2 | 2 | 0 | 0 |
| hd | mux2i_1 | 0 | 1 | 7 | 3 | 2 | 3 | 0 | 0 |
| hd | nand2_1 | 0 | 0 | 0 | 2 | 4 | 10 | 0 | 0 |
| hd | nand3_1 | 0 | 0 | 1 | 0 | 5 | 10 | 0 | 0 |
| hd | nor2_1 | 0 | 0 | 3 | 9 | 1 | 3 | 0 | 0 |
| hd | nor3_1 | 0 | 0 | 3 | 9 | 2 | 2 | 0 | 0 |
| hd | o21ai_1 | 0 | 0 | 0 | 1 | 1 | 14 | 0 | 0 |
| hdll | a21oi_2 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 |
| hdll | buf_1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| hdll | inv_1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 |
| hdll | mux2i_1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 |
| hdll | nand2_1 | 0 | 0 | 0 | 1 | 0 | 1 | 0 | 0 |
| hdll | nand3_1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| hdll | nor2_1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| hdll | nor3_1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| hdll | o21ai_1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |

## Processes without a proof corner

The hdll kit ships no leakage for process ss, so ss has no proof corner there and no cell's
leakage is compared with the kit. The run says so in its log and in the kit comparison report
of `make libs`, and every hdll ss library carries it in a header comment. A kit whose shipped
files hold no leakage value at all fails the run with "nothing was compared".

## Shipped files

hd ships 18 Liberty files. `ff_n40C_1v95_ccsnoise` and `ss_n40C_1v60_ccsnoise` repeat
ff_n40C_1v95 and ss_n40C_1v60, and their leakage was found equal state by state for the ten
cells, so they are reported as duplicates and not compared again. hdll ships three:
tt_025C_1v80 and ff_100C_1v95 are proof corners, and ss_n40C_1v44 holds no leakage data for the
ten cells (`cell_leakage_power : 0` and no `leakage_power` group, although 34 of its 324 cells
have groups). It is reported as holding no data and has no error figure. Shipped values of 1 nW
and more are written with two spaces after `value :`, which the reader takes as any other value
(twelve such values among the ten cells, all read).

## signoff

`ogleak 0.1.0 run 2026-12-20T10:48:38Z` wrote 28 libraries (12 signed-off, 16 proof corners not
signed off), with the kit gate passing. The four signoff runs that `make libs` made after it
ended SIGNOFF OPEN, every failure on a row of `signoff/pending`, with the same counts as those of
`ogleak 0.1.0 run 2026-12-20T06:33:19Z` before the finish:

| configuration | corners | liberty | logic | arcs | reference (kit median of delays and slews) |
|---|---|---|---|---|---|
| `ogleak-hd` | 6 | 186 of 192, einvp_1 absent | 54 of 54 | 1333 of 1338, five states below 1e-15 A at tt_n40C_1v80 (`tool:` rows) | 5.25% at tt_025C_1v80 |
| `ogleak-hdll` | 6 | 186 of 192, einvp_1 absent | 54 of 54 | 1346 of 1349, three such states | 6.42% at tt_025C_1v80 |
| `shipped-hd` | 16 | 496 of 512, einvp_1 absent | 144 of 144 | 592 of 592 | 5.25% at tt_025C_1v80, no other corner with shipped tables of the same range |
| `shipped-hdll` | 2 | 62 of 64, einvp_1 absent | 18 of 18 | 218 of 218 | 6.42% at tt_025C_1v80 |

signoff compares the leakage states and pin capacitances of the proof libraries with its own
ngspice runs, within a factor of 1.35, and every one passed. Left-out cells hold no leakage for
it to compare. On the code before the finish, the first `make libs` of
`ogleak 0.1.0 run 2026-12-20T05:58:30Z` stopped at `ogleak-hd` with SIGNOFF FAIL: signoff now
judged o21ai_1 A1&A2&!B1 at tt_n40C_1v80 (8.571e-16 W, below the floor), which had no row, in
place of !A1&A2&!B1, whose row then stood over nothing. The `tool:` row moved to the judged state
with its own figures, and the figures of the other seven such rows were brought to this run.

## Convergence at the proof corners

With the default start, hd o21ai_1 A1&A2&!B1 failed gmin and source stepping at every ss
supply at -40 C and fell back to the transient operating point, whose state spoiled the later
points of its session. hdll a21oi_2, mux2i_1, nor3_1 and o21ai_1 at ss -40 C and hdll nor3_1
A&B&!C at ff 1.76 V 100 C fell back too (design review K1). Every operating point now starts
each device from its state's switch-level node levels, a floating node at half the supply, with
`vntol` at 10 mV. No session of either run fell back, and the settling sample, solved again from
floating nodes at three quarters of the supply, met its bound in every session. In
`ogleak 0.1.0 run 2026-12-20T10:48:38Z` every point above the floor was then finished at the
default `vntol`, no finish fell back, and the settling sample met its bound held to the state's
own current (reference manual, section Leakage session).

## Cause

The kits' shipped leakage follows the PDK's leakage corners, not the combined models that the
project must use. On the leakage corner, the median over hd cells falls to 16.8% to 33.8% at
every ss and ff proof corner, -40 C included, and on the typical leakage corner to 47.9% at
tt_025C_1v80 and 32.1% at tt_100C_1v80. hdll falls to 40.7% at ff_100C_1v95 and 66.0% at
tt_025C_1v80.

The inverter shows it most plainly, because each of its states has one off transistor with the
full supply across it. Per um of off PMOS, hd inv_1 state A ships 5.81 pA at tt_025C_1v80, 1278
pA at tt_100C_1v80, 4778 pA at ss_100C_1v60 and 7466 pA at ff_100C_1v95. The leakage corners give
4.80, 1077, 4021 and 6294 pA. The combined models give 1.56, 43.2, 5.15 and 1193 pA, and the
binned models 1.23, 128, 3.98 and 3641 pA.

The shipped values also contradict every process corner. At 100 C, the shipped ss values exceed
the tt values by a median factor of 7.06 at 1.60 V and 5.92 at 1.40 V over the hd cells, while a
slow process at a lower supply leaks less: the combined models give 0.271 and 0.215, the binned
models 0.134 and 0.110, and the leakage corners 6.08 and 5.10. The supply slope from ss_100C_1v40
to ss_100C_1v60 is 1.45 shipped, 1.44 on the leak corner and 1.26 on the combined models. The
temperature slope from tt_025C_1v80 to tt_100C_1v80 is 193 shipped, 224 on the typical leakage
corner and 63.5 on the combined models.

What does not explain the gap:

| candidate | hd tt_025C_1v80 | hd tt_100C_1v80 | hd ss_100C_1v60 | hd ff_100C_1v95 |
|---|---|---|---|---|
| combined models, CDL with junction areas (the written figure) | 75.3% | 69.4% | 99.4% | 78.1% |
| binned models of `libs.tech/ngspice` | 72.2% | 58.7% | 99.7% | 79.1% |
| combined models, CDL without junction areas | 68.5% | 83.7% | 99.7% | 78.2% |
| combined models, hd kit SPICE view (no sa, sb, sd, no areas) | 43.7% | 84.7% | 99.8% | 93.1% |
| combined models, hd kit SPICE view with the layout's areas | 43.3% | 67.4% | 99.0% | 93.0% |

The SPICE view omits the CDL's `sa`, `sb` and `sd`, which raises the off NMOS current at 25 C
(0.069 to 0.190 pA per um in nor2_1 state !A&!B) and lowers the off PMOS current at 100 C (43.2
to 7.2 pA per um in inv_1 state A), so it helps at one corner and harms at the others. The view
with areas lacks a21oi_2, whose twelve fingers match the extraction in more than one way.

What remains: on the leakage corners, cells whose states hold several off transistors in a
stack still miss. At tt_025C_1v80 on the typical leakage corner, inv_1 lies within 14.3% and
nand2_1 within 30.4%, but nor2_1, nor3_1 and a21oi_2 are written 2.04, 3.12 and 7.52 times the
shipped value. The shipped values do not scale with the width of the off transistors either:
per um of off PMOS the shipped current at tt_025C_1v80 is 5.81 pA in inv_1, 2.21 pA in nand2_1
and 1.34 pA in nand3_1, whose off PMOS are equal in width, length and stress parameters, while
every model set gives the same current per um in all three. The study did not find the cause of
this remainder.

Nothing in the method was changed to move a median toward the kit. The written libraries stay on
the combined models, as the architecture requires.
