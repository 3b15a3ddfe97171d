# Probe decks

These decks reproduce the ngspice figures of F1, F3 and S1 of the design review (section Review of the junction areas and the single leakage group). Each deck loads the sky130A tt models once and runs hd cells or devices at 1.80 V with `abstol=1e-16` and `num_threads=1`, with a gmin of 1e-16 unless the deck steps gmin itself. A printed current is the current delivered into the device or cell, which is minus the branch current of its source.

| deck | device or cell | review row |
| --- | --- | --- |
| `f1_pfet_body.sp` | MMP0 of hd nand3_1 with its extracted areas (pfet_01v8_hvt w=1.0 l=0.15, ad=0.26 as=0.165 pd=2.52 ps=1.33). Gate, source and body are at 1.8 V and the drain is at 0 V. | F1 |
| `s1_nand3_areas.sp` | hd nand3_1 from `@NETLIST@` beside the same cell inline without `ad`, `as`, `pd` and `ps`, with every input low and then every input high and the output open, at gmin 1e-16 and 1e-15 | S1 |
| `f3_nand3_gmin.sp` | hd nand3_1 from `@NETLIST@` in all eight states at -40 C, at gmin 1e-15, 1e-16 and 1e-18 | F3 |

## Running

`@MODELS@` is replaced by `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, and `@NETLIST@` by the netlist that `ogleak write --kit hd --cell nand3_1 --workers 1` writes to `build/netlist/sky130_fd_sc_hd__nand3_1.sp`. ngspice must run in a folder that holds the PDK `spinit` copied as `.spiceinit`.

```sh
mkdir -p run && cp $PDK_ROOT/sky130A/libs.tech/combined/spinit run/.spiceinit
sed -e "s|@MODELS@|$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice|" \
    -e "s|@NETLIST@|$PWD/build/netlist/sky130_fd_sc_hd__nand3_1.sp|" \
    tests/cases/probes/f3_nand3_gmin.sp > run/f3_nand3_gmin.sp
cd run && ngspice -b f3_nand3_gmin.sp
```

The figures below were run on 2026-12-19 with `** ngspice-45 : Circuit level simulation program` (from `ngspice -v`), with the netlist written by commit bc29309. Each deck takes 9 s to 11 s.

## Results

| deck | figure | reported | this run | agreement |
| --- | --- | --- | --- | --- |
| `f1_pfet_body.sp` | VPB current at 25 C | 1.50 pA | 1.500 pA | matches |
| `f1_pfet_body.sp` | VPB current at 125 C | 13.8 pA | 13.82 pA | matches |
| `f1_pfet_body.sp` | VPB current at 150 C | 73.5 pA | 73.52 pA | matches |
| `s1_nand3_areas.sp` | !A&!B&!C at 25 C, without areas against with areas | 5 times high | 8.24 times high at gmin 1e-16 (24.73 fA against 3.003 fA), 5.48 at gmin 1e-15 (26.40 fA against 4.815 fA) | matches at gmin 1e-15 only, 1.65 times the reported ratio at gmin 1e-16 |
| `s1_nand3_areas.sp` | !A&!B&!C at 125 C, without areas against with areas | 17.5 times low | 17.52 times low (0.7836 pA against 13.73 pA) | matches |
| `s1_nand3_areas.sp` | !A&!B&!C at 150 C, without areas against with areas | 30 times low | 29.83 times low (2.261 pA against 67.45 pA) | matches |
| `s1_nand3_areas.sp` | A&B&C, with areas against without | 3% to 4% | -0.62% at 25 C (4.666 pA against 4.695 pA), +2.73% at 125 C (628.5 pA against 611.7 pA), +3.91% at 150 C (2.599 nA against 2.501 nA) | matches at 125 C and 150 C, 0.62% at 25 C |
| `f3_nand3_gmin.sp` | states at gmin 1e-15 against 1e-16 | up to 7.4 times | 4.14 to 7.36 times in seven states, 1.001 in A&B&C | matches |
| `f3_nand3_gmin.sp` | states at gmin 1e-15 against a lower gmin | 11 to 48 times | 11.5 to 48.2 times against gmin 1e-18 in seven states, 1.001 in A&B&C | matches if the review used about 1e-18, which it does not state |

The S1 figures at gmin 1e-16 and 1e-15 differ only at 25 C in !A&!B&!C. The sessions ran at gmin 1e-15 when S1 was measured (commit 9096e61), and that pass gives the reported ratio.

The S1 cells share one matrix. The !A&!B&!C point at 25 C is near 3 fA, where the sum moves by about 0.1 fA with the rest of the circuit (the areas cell alone read 3.093 fA, which gives 8.00 times), so that ratio holds to about 3%.

The F3 currents at -40 C, VPWR plus VPB, are listed below. The readings at gmin 1e-18 are near 0.1 fA, below the 1 fA floor of the Kirchhoff check, so ratios against them are indicative only.

| state | gmin 1e-15 | gmin 1e-16 | gmin 1e-18 |
| --- | --- | --- | --- |
| !A&!B&!C | 1.922e-15 A | 3.981e-16 A | 8.240e-17 A |
| !A&!B&C | 1.928e-15 A | 4.016e-16 A | 8.847e-17 A |
| !A&B&!C | 1.950e-15 A | 4.085e-16 A | 8.760e-17 A |
| !A&B&C | 1.977e-15 A | 4.770e-16 A | 1.726e-16 A |
| A&!B&!C | 4.768e-15 A | 6.948e-16 A | 9.888e-17 A |
| A&!B&C | 4.791e-15 A | 7.451e-16 A | 1.561e-16 A |
| A&B&!C | 7.527e-15 A | 1.023e-15 A | 1.587e-16 A |
| A&B&C | 4.503e-12 A | 4.498e-12 A | 4.497e-12 A |
