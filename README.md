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
| sk_averager | rtl/sk_averager.sv | controller: 15 sweeps, majority vote, mask (SystemVerilog) |
| sanctum_key_model | model/sanctum_key_model.sv | real-number model of the macro (SystemVerilog) |

## 2 Results

CI's run of `.ci/run` on a clean clone of commit c6c4f4d, pinned to two cores (25 December 2026), ended in SIGNOFF PASS for every configuration in signoff/: signoff/sanctum_key.toml, signoff/sk_bitcell.toml and signoff/sk_column.toml, with all four planted faults caught. Every bit cell in it is the extracted layout of layout/sk_bitcell.tcl, and the other leaves are schematics with estimated wire loads. The noise row is judged on the schematic cell (DR-10). The main figures are given in the table below, and doc/datasheet.md, section 4, gives every row with its limit, source and figure at each corner.

| Figure | Limit | Source | typ | slow | fast |
|---|---|---|---|---|---|
| Offset sigma, 40 draws (mV) | at least 10 | extracted | 14.80 | 14.82 | 14.90 |
| Input noise, estimate from .noise (mV rms) | at most 0.8 | schematic | 0.411 | 0.395 | 0.483 |
| Macro reads unequal to their cell's sign (bits) | 0 | extracted | 0 of 56 | 0 of 56 | 0 of 56 |
| Wake-up to the first valid bit (us) | at most 20, slow | extracted | 1.29 | 1.35 | 0.27 |
| Active current, both pins (uA) | at most 4, typ | extracted | 2.44 | 1.71 | 5.63 |
| Power-down current, VDDA (nA) | at most 50, fast | extracted | | | 4.97 |
| Masked key intra-Hamming distance (%) | at most 1 | model | 0.40 | 0.41 | 0.70 |
| Stable bits (%) | at least 80 (stretch) | model | 96.17 | 96.18 | 96.17 |
| Model offset sigma against transistor searches (%) | at most 25, typ | model | 0.08 | | |
| Averager testbench failures, unknown outputs after reset | 0 and 0 | RTL | 0 and 0 | | |
| Setup and hold slack of the routed averager (ns) | at least 0 | routed | 43.33 and 0.128 | | |

signoff/pending holds the items that no row judges yet. CI's run pinned to two cores on commit 7744cf1, on a quiet machine, took 75.9 minutes against the two-core aim of 100, and 113.3 minutes on c6c4f4d with other jobs beside it. The macro bench still takes 28 to 37 minutes of CPU a corner against 15 in the run on 7744cf1, so the benches add to 2.3 hours of one thread against 2 (doc/cpu_time.md). The offset drift at fast, 1.08 V and 85 C, is 1.04 mV rms in the model against the plan's budget of 1 mV (doc/failures.md, entry 17). The key-failure count, the model's drift check against the transistors and the compact bit cell of the design review are not yet on main.

doc/crossings.md holds the crossing runs (`make crossings` on commit 09ea56a, the bit cell extracted): no bench failed and no figure missed its limit; the late cell at slow and cold decides in 262.0 ns against 450 ns, and with VDD absent VDDA draws 5.00 nA against 50 nA.

## 3 Layout

The bit cell and the column are drawn by Magic Tcl scripts, which the Makefile runs into build/layout (`make layout`). The bit cell is mirrored about its vertical axis: the input pair is a cross-quad of split devices with dummies at the row ends, and stage 2, the SR latch, the integration capacitors and their wiring are mirror images, so that nodes 1 and 2, and 3 and 4, see equal capacitance. The column places 64 cells and a dummy cell at each end by abutment, every second one flipped so that neighbours share a rail, with VSS strapped on the left, VDDA_SW and the VCM trunk on the right, CLKC pins on the left edge and Q pins on the right edge. The macro keeps spice/sk_column.spice, which instantiates the extracted cell.

The drawn cells are listed in the table below, with the figures of `signoff run signoff/sk_bitcell.toml` and `signoff run signoff/sk_column.toml` (extracted).

| Cell | Script | Area | Wiring | Devices |
|---|---|---|---|---|
| sk_bitcell | layout/sk_bitcell.tcl | 139.04 um2 (15.6 x 8.8 um) | 42.14 fF | 27 MOS (the input pair split in two each), 2 cap_cmim, 4 shorted dummies |
| sk_column | layout/sk_column.tcl | 11,732 um2 | 3,000 fF | 64 bit cells and one dummy bit cell at each end |

The bit cell is shown in doc/sk_bitcell.png, which `make pictures` writes with KLayout (layout/png.py).

![sk_bitcell](doc/sk_bitcell.png)

## 4 Use

The main job, a wake-up of the whole macro on transistors and 64 reads at the typical corner, printing each bit against the sign of its cell's offset:

    make macro

The transient runs in segments of eight clock cycles, each restarted from the node voltages at the end of the one before (doc/failures.md, entry 11). It took 28 to 37 minutes of CPU a corner with the extracted cells in CI's two-core run on commit 7744cf1 (doc/cpu_time.md).

The crossing runs, each block's shortest bench at the corners that pull process, supplies and temperature apart, outside CI:

    make crossings

The datasheet's plots, from the last sign-off run in build/signoff (the wake-up trace reruns the macro's first segment at slow, about 12 minutes):

    make plots

The tests, as CI runs them (unit tests of the measurement code, then `signoff run` on every configuration in signoff/):

    make test

The project needs these tools on the PATH: ngspice, xschem, Magic, Icarus Verilog (iverilog and vvp), OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME`, python3 with pytest, make, and `signoff`, the sign-off command of this machine, with the IHP SG13G2 PDK under `$PDK_ROOT`. KLayout is needed only for `make pictures`, and matplotlib only for `make plots`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN. `.ci/run` installs what is missing, builds from source and runs `make test`.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| layout/ | Magic Tcl layout scripts and the picture script |
| spice/ | SPICE levels above the leaves |
| benches/ | command benches (offset, noise, macro, model, logic, flow, crossings), the step pacer and segmented transient, the power-down deck and the Icarus testbenches |
| rtl/ | sk_averager |
| model/ | the real-number model of the macro |
| flow/ | OpenROAD flow settings and constraints of sk_averager |
| mismatch/ | draw.py, the seeded threshold shifts |
| signoff/ | configuration, locked limits, pending rows |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet and its plots, design review, design failures, CPU time, crossings |
