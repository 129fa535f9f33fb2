one-point noise of an nfet with a poly load, the source of noise_one_point_print.txt, which holds the lines that print all writes when this deck runs under ngspice -b with the kit's tt library line prepended
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xr1 vdd d 0 sky130_fd_pr__res_high_po w=0.69 l=50
vdd vdd 0 1.8
vg g 0 dc 0.55 ac 1
.control
set num_threads=1
set numdgt=10
op
noise v(d) vg lin 1 20k 20k 1
setplot noise1
print all
.endc
.end
