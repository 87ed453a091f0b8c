# sanctum-key datasheet

sanctum-key is a 64-cell physically unclonable key macro on IHP SG13G2 for the root of trust of an application processor. Each bit cell is a clock-tailed double-tail dynamic comparator whose input pair works in weak inversion, with both inputs on one common-mode node, so that a read gives the sign of the cell's own threshold mismatch. Its controller, sk_averager, reads every cell 15 times, votes each bit and masks the bits whose samples disagree at enrollment. About 61 of the 64 bits are kept (96 % in the model), and the processor's key derivation receives the masked key.

## 1 Function

The macro sits on two supplies. VDDA feeds the bit cells, the common-mode divider and the clock gating through a PMOS header that opens them at power-down. VDD feeds the input buffers and the BIT output. Only the addressed cell is clocked. A dummy cell at each end of the column, with its clock held low and its inputs on the common-mode node, gives cells 0 and 63 the same neighbours as the rest. While CLK is high the addressed cell discharges its nodes 1 and 2 by the pair's currents, stage 2 regenerates once they have fallen by about one NMOS threshold, and the NAND SR latch holds the bit until the cell is next read. A cell reads 1 at INP = INN exactly when its offset Vos is positive.

The controller drives PD, CLK and ADDR and samples BIT. A read of the key proceeds in the following steps:

1. The processor asserts start, with enroll high for enrollment or low for use, and mask_in holding the stored mask in use.
2. The controller releases PD and waits 20 clock cycles, the specification's wake-up limit of 20 us at 1 MHz.
3. It sweeps the 64 addresses 15 times, so that the samples of one cell are 64 cycles apart, and counts the ones of each cell in 4 bits.
4. It asserts PD again, and one cycle later sets key, mask and done.

A bit is 1 when its count is at least 8. At enrollment a bit is steady only at a count of 0 or 15, mask holds the steady bits, and key is the vote ANDed with that new mask, so that the key after enrollment equals the key that the stored mask gives in use. In use key is the vote ANDed with mask_in, and mask again reports the steady bits of this read.

## 2 Pins

The macro's pins are listed in the table below.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | analog supply of the cells, the divider and the gating |
| VDD | supply | 1.08 to 1.32 V | logic supply of the input buffers and BIT |
| VSS | ground | | |
| CLK | in | VDD | read clock, 1 MHz; the addressed cell decides in the high phase |
| PD | in | VDD | power-down, active high; opens VDDA_SW and forces BIT low |
| ADDR[5:0] | in | VDD | cell address; may change at any time in the low phase |
| BIT | out | VDD | bit of the addressed cell, valid from t_valid after the rising edge until t_hold after the falling edge |

The controller's ports are listed in the table below. Every register of sk_averager moves on the falling edge of clk, and rst_n is asynchronous.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | macro clock, the same net as CLK |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | begins a read when high at a falling edge while idle |
| enroll | in | 1 | enrollment (1) or use (0), taken with start |
| mask_in | in | 64 | stored mask, taken with start |
| pd | out | 1 | to the macro's PD |
| addr | out | 6 | to the macro's ADDR |
| bit_in | in | 1 | from the macro's BIT (bit is a SystemVerilog keyword) |
| key | out | 64 | voted bits, masked |
| mask | out | 64 | steady bits of the last read |
| busy | out | 1 | high from start to done |
| done | out | 1 | high from the end of a read to the next start |

The controller's parameter WAKE_CYCLES (1 to 32, default 20) sets the wait after PD is released.

## 3 Interface timing

The interface timing at 1 MHz is given in the table below. The controller changes ADDR and PD and samples BIT on the falling edge of CLK, so BIT must hold for the controller's hold time after that edge, while the new address travels through the multiplexer tree. The bit is valid from t_valid after the rising edge until t_hold after the falling edge.

| Event | Time | Condition |
|---|---|---|
| CLK rises, addressed cell evaluates | 0 | |
| Cell decision with the input pair 4 sigma slow | at most 450 ns (262 ns measured) | slow, row late_cell |
| CLK falls, BIT sampled, ADDR moved | 500 ns | |
| PD release to first valid bit | at most 20 us | slow, 0 C, 1.08 V |
| PD release to the controller's first sample | 20.5 cycles | WAKE_CYCLES = 20 |
| start to done, one read | 981 cycles | 20 wake cycles, 960 samples and the vote |

The BIT delays measured on the whole macro are given in the table below (macro bench, extracted cells, CI's run on commit c6c4f4d). Every time is a crossing of half VDD at the macro's pins. t_valid runs from CLK's rising crossing to BIT's last crossing before the sample, and t_hold from the first ADDR pin of a change to BIT's first crossing after it. Of the 64 reads at each corner, 30 moved BIT after CLK rose and 29 address changes moved BIT (33 at fast), and only those are timed. The macro bench also checks BIT 5 ns before and 0.1 ns after each falling edge.

| Delay | typ | slow | fast |
|---|---|---|---|
| t_valid, CLK rise to BIT, least and most (ns) | 26.235, 53.422 | 49.120, 128.556 | 16.617, 25.766 |
| t_hold, ADDR to BIT, least and most (ns) | 1.690, 2.400 | 2.653, 3.731 | 0.669, 1.714 |

The cells that these reads address decide well inside the late_cell bound, so a cell with its pair 4 sigma slow gives a later t_valid, up to the 450 ns of that row plus the tree's delay.

## 4 Characteristics

The table below gives every row of the specification and of the project, with its limit and its figure at each corner. Corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs). The source column names the netlist a figure comes from. Every bit cell in the transistor benches is the extracted layout of layout/sk_bitcell.tcl, and the other leaves are schematics with estimated wire loads. The figures are from CI's run of `.ci/run` on a clean clone of commit c6c4f4d pinned to two cores (25 December 2026), in which every configuration in signoff/ ended in SIGNOFF PASS.

| Row | Limit | Source | typ | slow | fast |
|---|---|---|---|---|---|
| Offset sigma, 40 draws (mV) | at least 10 | extracted | 14.80 | 14.82 | 14.90 |
| Input-referred noise, estimate from .noise (mV rms) | at most 0.8 | schematic | 0.411 | 0.395 | 0.483 |
| Macro reads unequal to their cell's sign, cells beyond 3 mV (bits) | 0 | extracted | 0 of 56 | 0 of 56 | 0 of 56 |
| Wake-up, PD release to the first valid bit (us) | at most 20 at slow | extracted | 1.292 | 1.345 | 0.272 |
| Active current, both supply pins, 1 MHz reads (uA) | at most 4 at typ | extracted | 2.440 | 1.713 | 5.634 |
| Power-down current of VDDA (nA) | at most 50 at fast | extracted | | | 4.97 |
| Masked key intra-Hamming distance, worst point (%) | at most 1 | model | 0.397 | 0.412 | 0.698 |
| Model offset sigma against the transistor searches (%) | at most 25 at typ | model and extracted | 0.08 | | |
| Averager testbench failures (checks) | 0 | RTL on the model | 0 | | |
| Averager outputs unknown after reset | 0 | RTL | 0 | | |
| Worst setup slack, slow and fast (ns) | at least 0 | routed | 43.326 | | |
| Worst hold slack, slow and fast (ns) | at least 0 | routed | 0.128 | | |
| Routing and antenna violations | 0 | routed | 0 | | |
| Offset without mismatch (mV, stretch) | within 1.5 | extracted | 0.175 | 0.188 | 0.188 |
| Stable-bit fraction (%, stretch) | at least 80 | model | 96.17 | 96.18 | 96.17 |
| Power-down leakage of VDD (nA, reported) | none | extracted | | | 12.74 |
| Judged macro cells, beyond 3 mV (project) | at least 40 | extracted | 56 | 56 | 56 |
| CLKC pulses on cells not addressed (project) | 0 | extracted | 0 | 0 | 0 |
| Known-answer error, 10 mV shift (mV, project) | within 0.25 | extracted | 0.000 | 0.000 | 0.000 |
| Paced step against a fixed 0.1 ns step (mV, project) | within 0.1 | extracted | 0.013 | 0.050 | 0.038 |
| Offset after a stored 1 less after a stored 0 (mV, project) | within 0.5 | extracted | 0.013 | 0.013 | 0.000 |
| Decision with the pair 4 sigma slow (ns, project) | at most 450 | extracted | 93 | 262 | 36 |
| Offset drift against enrollment, worst point (mV rms, project) | at most 1 at typ | model | 0.769 | 0.766 | 1.043 |
| Offset that the layout adds to the cell (mV, project) | within 1 | extracted minus schematic | 0.175 | 0.188 | 0.188 |
| Offset that the column adds, cells 0 and 31 (mV, project) | within 1 | extracted | 0.163, 0.163 | 0.150, 0.150 | 0.188, 0.188 |

The noise figures are estimates from .noise at the decision point, because ngspice has no periodic noise analysis. The model's figures come from model/sanctum_key_model.sv with parameters that the model bench searched on the extracted cell at the same corner, with the draws that section 5 describes, and with the noise of the schematic estimate.

## 5 Key figures from the model

The model enrolls 200 instances at 1.2 V and 27 C of each process corner and reads each once in use at the four corners of the supply and temperature range. The draws are threshold shifts only, one per schematic device, so the two halves of each input device share their shift. Drawn apart, as the kit draws each instance, the halves add a drift that grows with temperature, which the figures below do not include. The table below gives the mean intra-Hamming distance of the masked key, as a share of the steady bits, and the rms drift of each cell's offset against enrollment, at each point (CI's run on commit c6c4f4d, model).

| Point | VDDA (V) | Temperature (C) | typ intra-HD (%) | typ drift (mV) | slow intra-HD (%) | slow drift (mV) | fast intra-HD (%) | fast drift (mV) |
|---|---|---|---|---|---|---|---|---|
| low_cold | 1.08 | 0 | 0.000 | 0.144 | 0.008 | 0.291 | 0.016 | 0.246 |
| low_hot | 1.08 | 85 | 0.397 | 0.769 | 0.412 | 0.766 | 0.698 | 1.043 |
| high_cold | 1.32 | 0 | 0.074 | 0.449 | 0.073 | 0.449 | 0.155 | 0.501 |
| high_hot | 1.32 | 85 | 0.000 | 0.092 | 0.000 | 0.092 | 0.009 | 0.144 |

The other model figures are given in the table below. The population sigma is sqrt(sum(S_i^2 sigma_i^2)) over the 27 devices at enrollment, and the inter-Hamming distance is taken between every two instances on the bits that both keep.

| Figure | typ | slow | fast |
|---|---|---|---|
| Stable bits (%) | 96.17 | 96.18 | 96.17 |
| Inter-Hamming distance (%) | 50.00 | 50.01 | 50.00 |
| Population sigma (mV) | 15.19 | 15.17 | 15.25 |
| S of the input devices Ma, Mb | -0.999, +0.999 | -0.999, +0.999 | -0.999, +0.999 |
| S of the stage-2 PMOS pair Mg, Mh | -0.094, +0.094 | -0.084, +0.084 | -0.119, +0.119 |
| S of the stage-2 inputs Mc, Md | +0.069, -0.069 | +0.066, -0.066 | +0.074, -0.074 |
| Noise sigma at enrollment (mV rms, schematic estimate) | 0.411 | 0.407 | 0.424 |

At typ the model's offset sigma over the offset bench's 40 draws is 14.817 mV against 14.805 mV from transistor searches of the same draws on the same extracted netlist, and no draw differs by more than 0.58 mV. The searches resolve 0.05 mV, so each S is resolved to 0.0025. Every other device has an S within 0.0025 of 0, and at typ each mirror pair's S sums to within 0.0025 and the clock and tail devices read within 0.0025 of 0.

The drift budget of the plan is 1 mV rms per cell at every point. It holds at typ and slow, and is exceeded at fast, 1.08 V and 85 C (doc/failures.md, entry 17); the intra-Hamming distance there stays within its limit of 1 %.

## 6 Controller implementation

sk_averager goes through the kit's stock OpenROAD flow (benches/flow.py, with flow/sk_averager) on the IHP SG13G2 standard cells, timed at the slow and fast corners with a 5 % derate. The figures are given in the table below (CI's run on commit c6c4f4d).

| Figure | Value |
|---|---|
| Standard cells, without fill | 4,031 |
| Worst setup slack, slow and fast | 43.326 ns (slow) |
| Worst hold slack, slow and fast | 0.128 ns (fast) |
| Routing DRC and antenna violations | 0 and 0 |

The processor's ports are given a fifth of the period on either side of the falling edge. bit_in is constrained against the falling edge that captures it. It is valid from the late_cell bound of 450 ns after the rising edge plus 3.73 ns, the macro bench's longest ADDR to BIT at slow, which crosses the same multiplexer and output shifter. It may change 0.60 ns after the clock tree's arrival, the shortest ADDR to BIT of sk_gating alone at fast, which lies below the macro bench's least at fast.

## 7 Plots

The plots below are written by doc/plot.py from the logs of a sign-off run, and the wake-up trace by benches/wake_trace.py (`make plots`).

The offset of the 40 mismatch draws of the extracted cell is shown below (offset bench, CI's run on commit 5dc24ae).

![Offset histogram](offset_histogram.png)

The noise estimate at each corner is shown below, for the schematic cell that the row judges and for the extracted cell (noise bench, CI's run on commit 5dc24ae).

![Noise against corner](noise_corners.png)

The wake-up of the whole macro at slow is shown below, from PD release to the first reads (the macro bench's first segment, extracted cells, benches/wake_trace.py on the netlists of CI's run on commit dda7d27, whose circuits are those of 5dc24ae).

![Wake-up at slow](wake_slow.png)

The model's mean intra-Hamming distance against supply and temperature is shown below (model bench, CI's run on commit 5dc24ae).

![Intra-Hamming distance](intra_hd.png)

The drawn bit cell is shown below (`make pictures`).

![Bit cell layout](sk_bitcell.png)

## 8 Verification

Each row above is judged by `signoff run` on every configuration in signoff/, which CI runs whole. Four planted faults must each turn a passing row into a failing one. They are listed in the table below with the figure that caught each in CI's run on commit c6c4f4d.

| Fault | Slip | Row that must fail | Caught by |
|---|---|---|---|
| divider_on_vdda | the divider hangs from VDDA instead of VDDA_SW | pd_current | 2430.56 nA at fast |
| short_replica | the divider's diode replica at 0.13 um instead of the pair's 0.45 um | offset_drift | 4.595 mV rms at typ (model) |
| unmirrored_feed_plate | a TopMetal1 plate on one side of the cell only | layout_offset | 1.43 to 2.51 mV (extracted) |
| vote_at_seven | a bit voted 1 at a count of 7 instead of 8 | logic_bench | 39 failed checks |
