# sanctum-key crossing runs

This page is written by benches/crossings.py (`make crossings`). Change the script or run it again rather than edit the page.

The sign-off corners move process, supply and temperature together. The crossings below pull them apart within the ranges of the specification (1.08 to 1.32 V on either supply, 0 to 85 C), so that a block which only works while its supplies track, or while its passives follow its transistors, is seen. Each block's shortest bench is run once at each crossing, outside CI. The bit cell is the extraction of its layout that its own sign-off made (build/signoff/sk_bitcell/netlists), as in sign-off, and the other leaves are their schematic netlists with estimated wire loads; the noise bench gives its schematic figure beside the extracted one, as in sign-off. The page was made by `make crossings` on commit 09ea56a. The noise figure is an estimate from .noise at the decision point, not a periodic noise analysis.

## 1 Crossings

The crossings are given in the table below. VDDA is the analog supply (parameter `vdd`) and VDD the logic supply (parameter `vdd_logic`). Passives name the kit's `res`, `cap` and `hbt` corner libraries.

| Name         | Crossing                                  | Process | Passives | VDDA (V) | VDD (V) | Temperature (C) | Benches         |
|--------------|-------------------------------------------|---------|----------|----------|---------|-----------------|-----------------|
| slow_cold    | slow and cold                             | ss      | wcs      | 1.08     | 1.08    | 0               | noise, late, pd |
| fast_hot_low | fast and hot at low supply                | ff      | bcs      | 1.08     | 1.08    | 85              | noise, late, pd |
| vdda_high    | supplies apart                            | tt      | typ      | 1.32     | 1.08    | 27              | noise, late, pd |
| vdd_high     | supplies apart, reversed                  | tt      | typ      | 1.08     | 1.32    | 27              | noise, late, pd |
| vdd_absent   | VDD absent                                | ff      | bcs      | 1.32     | 0.00    | 85              | pd              |
| ss_bcs       | passives against transistors, ss with bcs | ss      | bcs      | 1.20     | 1.20    | 27              | noise, late, pd |
| ff_wcs       | passives against transistors, ff with wcs | ff      | wcs      | 1.20     | 1.20    | 27              | noise, late, pd |

With VDD absent only the power-down deck applies, because the clock reaches the cell through the logic supply. There the header must hold VDDA_SW down and VDDA must stay within its power-down limit.

## 2 Figures

The figures of each crossing are listed below, each with the netlist it comes from. A limit marked project is the project's late_cell row, and the high phase is the 500 ns in which the addressed cell must decide. The specification states the power-down row at fast, 85 C and 1.32 V, and the same limit is held at every crossing here. The late cell's threshold shift is 4 sigma of the pair's mean threshold against the divider's replica, taken from the kit's mismatch coefficients, so it is the same at every crossing.

| Figure                                           | Limit                       | From                                | slow_cold | fast_hot_low | vdda_high | vdd_high | vdd_absent | ss_bcs | ff_wcs |
|--------------------------------------------------|-----------------------------|-------------------------------------|-----------|--------------|-----------|----------|------------|--------|--------|
| Input-referred noise (mV rms)                    | at most 0.8 (specification) | schematic, estimate from .noise     | 0.395     | 0.516        | 0.395     | 0.436    | n/a        | 0.440  | 0.392  |
| Input-referred noise, extracted cell (mV rms)    | reported                    | extracted, estimate from .noise     | 0.303     | 0.404        | 0.308     | 0.333    | n/a        | 0.325  | 0.315  |
| Integration window at +1 mV (ns)                 | below 500 (high phase)      | schematic                           | 44.3      | 21.9         | 32.4      | 32.0     | n/a        | 24.5   | 40.1   |
| Common mode of nodes 1 and 2 at the decision (V) | reported                    | schematic                           | 0.540     | 0.301        | 0.471     | 0.446    | n/a        | 0.512  | 0.403  |
| Input pair gm/Id (1/V)                           | reported                    | schematic                           | 31.8      | 22.0         | 26.9      | 27.7     | n/a        | 26.9   | 27.6   |
| Threshold shift of the late cell (4 sigma) (mV)  | reported                    | extracted cell, schematic periphery | 31.5      | 31.5         | 31.5      | 31.5     | n/a        | 31.5   | 31.5   |
| Decision at +3 mV, pair 4 sigma slow (ns)        | at most 450 (project)       | extracted cell, schematic periphery | 262.0     | 37.2         | 91.9      | 94.3     | n/a        | 121.7  | 68.8   |
| Power-down current of VDDA (nA)                  | at most 50 (specification)  | extracted cell, schematic periphery | 0.00706   | 4.75         | 0.0858    | 0.0709   | 5.00       | 0.0152 | 0.396  |
| Power-down leakage of VDD (nA)                   | reported                    | extracted cell, schematic periphery | 1.52      | 10.6         | 1.67      | 2.23     | -0.0437    | 1.72   | 2.98   |
| VDDA_SW in power-down (mV)                       | reported                    | extracted cell, schematic periphery | 4.32      | 0.793        | 1.04      | 0.881    | 0.838      | 3.20   | 0.542  |
| Highest BIT in power-down (uV)                   | reported                    | extracted cell, schematic periphery | 0.01      | 3.54         | 0.06      | 0.07     | 0.00       | 0.01   | 0.37   |

## 3 Misses

No bench failed and no figure misses its limit.

## 4 Runs

Each run has its own folder, build/crossings/CROSSING/BENCH, which holds its header, its cell netlist and its logs. The command benches run from the project root with the SIGNOFF_ variables of their crossing, as signoff sets them for a corner, and every ngspice run loads the kit's OSDI models on one thread from build/crossings/spice/.spiceinit. The commands are given below.

| Bench | Command                                  | Log                                        |
|-------|------------------------------------------|--------------------------------------------|
| noise | python3 benches/noise.py                 | build/crossings/CROSSING/noise/command.log |
| late  | python3 benches/crossings.py --late-cell | build/crossings/CROSSING/late/command.log  |
| pd    | ngspice -b pd.sp                         | build/crossings/CROSSING/pd/pd.log         |

The wall time of each run is given below in seconds. Two runs shared the machine at a time, beside other work, so the times are only a guide.

| Bench           | slow_cold | fast_hot_low | vdda_high | vdd_high | vdd_absent | ss_bcs | ff_wcs |
|-----------------|-----------|--------------|-----------|----------|------------|--------|--------|
| noise bench     | 6         | 6            | 5         | 5        | n/a        | 6      | 5      |
| late-cell trial | 2         | 1            | 1         | 1        | n/a        | 1      | 1      |
| power-down deck | 114       | 372          | 83        | 293      | 24         | 79     | 455    |
