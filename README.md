# sanctum-key

sanctum-key is a 64-cell physically unclonable key macro on IHP SG13G2, the root of trust of an application processor. Each bit cell is a clock-tailed double-tail dynamic comparator whose input pair works in weak inversion, with both inputs on one common-mode node. A cell therefore reads the sign of its own threshold mismatch. A controller reads every cell 15 times and votes, and the bits that do not agree are masked, leaving about 50 stable key bits.

## 1 Block diagram

The macro and its controller are shown below.

```
 VDDA -+- sk_header (PMOS header, PD shifter on VDDA) --> VDDA_SW
       |
 VDDA_SW +-> sk_divider: rhigh string + diode replica of the input pair --> VCM (cap_cmim bypass)
         +-> sk_column: 64 x sk_bitcell, INP = INN = VCM
         +-> sk_gating (sg13g2 cells): shifters in, 16 lgcp_1 + 64 and2_1 -> CLKC[63:0]
                                        mux4_1 tree on Q[63:0] -> shifter, PD gate -> BIT (VDD)
 CLK, PD, ADDR[5:0] <--- controller (VDD domain) <--- BIT
```

The blocks are listed in the table below. Leaf cells are xschem schematics, and the levels above them are SPICE.

| Block | Source | Function |
|---|---|---|
| sk_bitcell | cells/sk_bitcell.sch | double-tail comparator, NAND SR latch |
| sk_divider | cells/sk_divider.sch | VCM from an rhigh string and a replica of the input device |
| sk_header | cells/sk_header.sch | PMOS header of VDDA_SW, PD level shifter on VDDA |
| sk_levelshift | cells/sk_levelshift.sch | level shifter between VDD and VDDA_SW |
| sk_column | spice/sk_column.spice | 64 bit cells (written by spice/gen_column.py) |
| sk_gating | spice/sk_gating.spice | clock gating, decode and BIT multiplexer |
| sanctum_key | spice/sanctum_key.spice | the macro |

## 2 Results

The figures below are schematic figures (no block is drawn yet), from the `.ci/run` of commit be3dfe0 on a clean clone (its `signoff run` ended SIGNOFF OPEN). The whole-macro transient does not yet run to its end (doc/failures.md, entry 10), so its rows are not measured. The limits are the specification's, and signoff/pending lists every row that is not yet met or built.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Offset sigma, 40 draws (mV) | at least 10 | 14.71 | 14.77 | 14.76 |
| Offset without mismatch (mV) | within 1.5 (stretch) | -0.10 | 0.00 | -0.60 |
| Known-answer error, 10 mV shift (mV) | within 0.5 (project) | 0.10 | 0.00 | 0.50 |
| Input-referred noise, estimate from .noise (mV rms) | at most 0.8 | 0.388 | 0.375 | 0.449 |
| Integration window (ns) | none | 62.2 | 86.0 | 40.2 |
| Input pair gm/Id (1/V) | none | 29.0 | 33.3 | 23.1 |
| Latest decision near balance (ns) | none | 83 | 119 | 50 |
| Decision with the pair 4 sigma slow (ns) | at most 450 (project) | 148 | 231 | 80 |
| Power-down current of VDDA (nA) | at most 50, fast | | | 4.97 |
| Power-down leakage of VDD (nA) | reported | | | 12.1 |
| Macro reads unequal to their cell's sign (bits) | 0 | not measured | not measured | not measured |
| Wake-up to the first valid bit (us) | at most 20, slow | | not measured | |
| Active current, both pins (uA) | at most 4, typ | not measured | | |

The macro bench does classify all 64 cells of the macro draw at every corner, by four single-cell trials each (-100, -3, +3 and +100 mV). The known-answer error at fast sits at its 0.5 mV bound: the 4 ns breakpoints were checked against 0.5 ns steps at slow only, where the integration window is twice as long.

## 3 Use

The main job, a wake-up of the whole macro on transistors and 64 reads at the typical corner, printing each bit against the sign of its cell's offset:

    make macro

It does not yet reach its end: the transient stops at a clock edge after the wake-up (doc/failures.md, entry 10).

The tests, as CI runs them (unit tests of the measurement code, then `signoff run` on every configuration in signoff/):

    make test

The project needs these tools on the PATH: ngspice, xschem, python3 with pytest, make, and `signoff`, the sign-off command of this machine, with the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN. `.ci/run` installs what is missing, builds from source and runs `make test`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | SPICE levels above the leaves |
| benches/ | command benches (offset, noise, macro) and the power-down deck |
| mismatch/ | draw.py, the seeded threshold shifts |
| signoff/ | configuration, locked limits, pending rows |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, design failures, CPU time |
