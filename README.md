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

The figures below are schematic figures (no block is drawn yet). The offset and noise figures come from `signoff sim` and standalone runs of the benches during this work, and the macro figures from standalone runs of benches/macro.py with a sign-off-style environment at each corner; doc/cpu_time.md names the runs. The limits are the specification's, and signoff/pending lists every row that is not yet met or built.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Offset sigma, 40 draws (mV) | at least 10 | 14.71 | 14.76 | |
| Offset without mismatch (mV) | within 1.5 (stretch) | 0.00 | 0.00 | |
| Known-answer error, 10 mV shift (mV) | within 0.25 (project) | 0.00 | 0.00 | |
| Paced step against a fixed 0.1 ns step, two draws (mV) | within 0.1 (project) | 0.00 | 0.00 | |
| Offset after a stored 1 minus after a stored 0 (mV) | within 0.5 (project) | 0.00 | 0.00 | |
| Decision with the pair 4 sigma slow (ns) | at most 450 (project) | 141 | 225 | |
| Macro reads unequal to their cell's sign (bits) | 0 | 0 of 56 | 0 of 56 | 0 of 55 |
| Wake-up to the first valid bit (us) | at most 20, slow | 1.31 | 1.33 | 0.29 |
| Active current, both pins (uA) | at most 4, typ | 2.46 | 1.69 | 5.63 |
| CLKC pulses on cells not addressed | 0 (project) | 0 | 0 | 0 |

The offset figures resolve 0.05 mV, the search's own step. doc/crossings.md holds the crossing runs, and the CI run's own figures replace this table once it has run.

## 3 Use

The main job, a wake-up of the whole macro on transistors and 64 reads at the typical corner, printing each bit against the sign of its cell's offset:

    make macro

The transient runs in segments of eight clock cycles, each restarted from the node voltages at the end of the one before (doc/failures.md, entry 11). It takes about 30 minutes of CPU at one corner.

The crossing runs, each block's shortest bench at the corners that pull process, supplies and temperature apart, outside CI:

    make crossings

The tests, as CI runs them (unit tests of the measurement code, then `signoff run` on every configuration in signoff/):

    make test

The project needs these tools on the PATH: ngspice, xschem, python3 with pytest, make, and `signoff`, the sign-off command of this machine, with the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN. `.ci/run` installs what is missing, builds from source and runs `make test`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| spice/ | SPICE levels above the leaves |
| benches/ | command benches (offset, noise, macro, crossings), the step pacer and segmented transient, and the power-down deck |
| mismatch/ | draw.py, the seeded threshold shifts |
| signoff/ | configuration, locked limits, pending rows |
| tests/ | unit tests, test cases and planted faults |
| doc/ | design review, design failures, CPU time |
