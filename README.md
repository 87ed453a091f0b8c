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

RESULTS_TABLE

## 3 Use

The main job, a wake-up of the whole macro on transistors and 64 reads at the typical corner, printing each bit against the sign of its cell's offset:

    make macro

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
