# The characterization engine on the kit's sky130_fd_sc_hd__dfxtp_1

Written by `make liberty` (liberty.engine_vs_kit). The kit's dfxtp_1, extracted by the same Magic flow
as our cells (C, no R), characterized by nudgeflops/flopchar.py's timing bench at tt (ngspice 45, combined/sky130.lib.spice cut by nudgeflops/kitmodels.py), beside the kit's own `sky130_fd_sc_hd__tt_025C_1v80.lib` interpolated bilinearly at our table points. This validates the engine
(benches, thresholds, measurements), not our cells. Limit: within 15% everywhere.

Largest difference: 12.0% (within 15%).

| quantity | CLK slew ns | load pF | engine ns | kit Liberty ns | difference |
|---|---|---|---|---|---|
| clk-to-Q rise | 0.01 | 0.0005 | 0.2747 | 0.2692 | +2.0% |
| clk-to-Q rise | 0.01 | 0.00211474 | 0.2883 | 0.2817 | +2.3% |
| clk-to-Q rise | 0.01 | 0.00894427 | 0.3400 | 0.3276 | +3.8% |
| clk-to-Q rise | 0.01 | 0.0378297 | 0.5545 | 0.5129 | +8.1% |
| clk-to-Q rise | 0.01 | 0.16 | 1.4536 | 1.2977 | +12.0% |
| clk-to-Q rise | 0.0531329 | 0.0005 | 0.2895 | 0.2850 | +1.6% |
| clk-to-Q rise | 0.0531329 | 0.00211474 | 0.3038 | 0.2975 | +2.1% |
| clk-to-Q rise | 0.0531329 | 0.00894427 | 0.3553 | 0.3434 | +3.5% |
| clk-to-Q rise | 0.0531329 | 0.0378297 | 0.5698 | 0.5286 | +7.8% |
| clk-to-Q rise | 0.0531329 | 0.16 | 1.4690 | 1.3119 | +12.0% |
| clk-to-Q rise | 0.122475 | 0.0005 | 0.3120 | 0.3109 | +0.4% |
| clk-to-Q rise | 0.122475 | 0.00211474 | 0.3254 | 0.3235 | +0.6% |
| clk-to-Q rise | 0.122475 | 0.00894427 | 0.3777 | 0.3693 | +2.3% |
| clk-to-Q rise | 0.122475 | 0.0378297 | 0.5917 | 0.5546 | +6.7% |
| clk-to-Q rise | 0.122475 | 0.16 | 1.4914 | 1.3374 | +11.5% |
| clk-to-Q rise | 0.650743 | 0.0005 | 0.4286 | 0.4302 | -0.4% |
| clk-to-Q rise | 0.650743 | 0.00211474 | 0.4439 | 0.4428 | +0.3% |
| clk-to-Q rise | 0.650743 | 0.00894427 | 0.4955 | 0.4887 | +1.4% |
| clk-to-Q rise | 0.650743 | 0.0378297 | 0.7094 | 0.6738 | +5.3% |
| clk-to-Q rise | 0.650743 | 0.16 | 1.6091 | 1.4561 | +10.5% |
| clk-to-Q rise | 1.5 | 0.0005 | 0.4975 | 0.5228 | -4.8% |
| clk-to-Q rise | 1.5 | 0.00211474 | 0.5108 | 0.5354 | -4.6% |
| clk-to-Q rise | 1.5 | 0.00894427 | 0.5629 | 0.5813 | -3.2% |
| clk-to-Q rise | 1.5 | 0.0378297 | 0.7769 | 0.7669 | +1.3% |
| clk-to-Q rise | 1.5 | 0.16 | 1.6769 | 1.5468 | +8.4% |
| clk-to-Q fall | 0.01 | 0.0005 | 0.2893 | 0.2652 | +9.1% |
| clk-to-Q fall | 0.01 | 0.00211474 | 0.2972 | 0.2746 | +8.2% |
| clk-to-Q fall | 0.01 | 0.00894427 | 0.3267 | 0.3039 | +7.5% |
| clk-to-Q fall | 0.01 | 0.0378297 | 0.4225 | 0.4026 | +5.0% |
| clk-to-Q fall | 0.01 | 0.16 | 0.8150 | 0.8116 | +0.4% |
| clk-to-Q fall | 0.0531329 | 0.0005 | 0.3064 | 0.2810 | +9.0% |
| clk-to-Q fall | 0.0531329 | 0.00211474 | 0.3173 | 0.2903 | +9.3% |
| clk-to-Q fall | 0.0531329 | 0.00894427 | 0.3455 | 0.3196 | +8.1% |
| clk-to-Q fall | 0.0531329 | 0.0378297 | 0.4412 | 0.4183 | +5.5% |
| clk-to-Q fall | 0.0531329 | 0.16 | 0.8337 | 0.8273 | +0.8% |
| clk-to-Q fall | 0.122475 | 0.0005 | 0.3251 | 0.3067 | +6.0% |
| clk-to-Q fall | 0.122475 | 0.00211474 | 0.3339 | 0.3161 | +5.6% |
| clk-to-Q fall | 0.122475 | 0.00894427 | 0.3633 | 0.3453 | +5.2% |
| clk-to-Q fall | 0.122475 | 0.0378297 | 0.4592 | 0.4439 | +3.4% |
| clk-to-Q fall | 0.122475 | 0.16 | 0.8516 | 0.8528 | -0.1% |
| clk-to-Q fall | 0.650743 | 0.0005 | 0.4400 | 0.4208 | +4.6% |
| clk-to-Q fall | 0.650743 | 0.00211474 | 0.4510 | 0.4301 | +4.8% |
| clk-to-Q fall | 0.650743 | 0.00894427 | 0.4805 | 0.4594 | +4.6% |
| clk-to-Q fall | 0.650743 | 0.0378297 | 0.5765 | 0.5580 | +3.3% |
| clk-to-Q fall | 0.650743 | 0.16 | 0.9691 | 0.9666 | +0.3% |
| clk-to-Q fall | 1.5 | 0.0005 | 0.5123 | 0.5034 | +1.8% |
| clk-to-Q fall | 1.5 | 0.00211474 | 0.5203 | 0.5127 | +1.5% |
| clk-to-Q fall | 1.5 | 0.00894427 | 0.5503 | 0.5419 | +1.6% |
| clk-to-Q fall | 1.5 | 0.0378297 | 0.6462 | 0.6406 | +0.9% |
| clk-to-Q fall | 1.5 | 0.16 | 1.0387 | 1.0485 | -0.9% |

| CLK capacitance | engine fF | kit Liberty fF | difference |
|---|---|---|---|
| rise | 1.867 | 1.877 | -0.5% |
| fall | 1.675 | 1.712 | -2.2% |
