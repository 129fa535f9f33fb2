* CLK: 20 kHz, 10 ns linear edges, rising at 0, 50 us, ... It is the sum of twenty
* 0.5 ns steps so that ngspice gets a breakpoint every 0.5 ns across each edge. With
* fewer it can take one step over the kit flip-flops' internal clock transitions and
* the registers then race in simulation (doc/failures.rst).
.subckt bench_clock out
vclk0 clk_step1 0 pulse(0 {vdd/20} 0n 0.5n 0.5n 24999.5n 50u)
vclk1 clk_step2 clk_step1 pulse(0 {vdd/20} 0.5n 0.5n 0.5n 24999.5n 50u)
vclk2 clk_step3 clk_step2 pulse(0 {vdd/20} 1n 0.5n 0.5n 24999.5n 50u)
vclk3 clk_step4 clk_step3 pulse(0 {vdd/20} 1.5n 0.5n 0.5n 24999.5n 50u)
vclk4 clk_step5 clk_step4 pulse(0 {vdd/20} 2n 0.5n 0.5n 24999.5n 50u)
vclk5 clk_step6 clk_step5 pulse(0 {vdd/20} 2.5n 0.5n 0.5n 24999.5n 50u)
vclk6 clk_step7 clk_step6 pulse(0 {vdd/20} 3n 0.5n 0.5n 24999.5n 50u)
vclk7 clk_step8 clk_step7 pulse(0 {vdd/20} 3.5n 0.5n 0.5n 24999.5n 50u)
vclk8 clk_step9 clk_step8 pulse(0 {vdd/20} 4n 0.5n 0.5n 24999.5n 50u)
vclk9 clk_step10 clk_step9 pulse(0 {vdd/20} 4.5n 0.5n 0.5n 24999.5n 50u)
vclk10 clk_step11 clk_step10 pulse(0 {vdd/20} 5n 0.5n 0.5n 24999.5n 50u)
vclk11 clk_step12 clk_step11 pulse(0 {vdd/20} 5.5n 0.5n 0.5n 24999.5n 50u)
vclk12 clk_step13 clk_step12 pulse(0 {vdd/20} 6n 0.5n 0.5n 24999.5n 50u)
vclk13 clk_step14 clk_step13 pulse(0 {vdd/20} 6.5n 0.5n 0.5n 24999.5n 50u)
vclk14 clk_step15 clk_step14 pulse(0 {vdd/20} 7n 0.5n 0.5n 24999.5n 50u)
vclk15 clk_step16 clk_step15 pulse(0 {vdd/20} 7.5n 0.5n 0.5n 24999.5n 50u)
vclk16 clk_step17 clk_step16 pulse(0 {vdd/20} 8n 0.5n 0.5n 24999.5n 50u)
vclk17 clk_step18 clk_step17 pulse(0 {vdd/20} 8.5n 0.5n 0.5n 24999.5n 50u)
vclk18 clk_step19 clk_step18 pulse(0 {vdd/20} 9n 0.5n 0.5n 24999.5n 50u)
vclk19 out clk_step19 pulse(0 {vdd/20} 9.5n 0.5n 0.5n 24999.5n 50u)
.ends
