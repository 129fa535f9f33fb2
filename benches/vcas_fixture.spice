* Filter cascode bias for the block benches that feed ntau from a bench unit: a bench copy of the bias block's
* generator, 50 nA into two 8/4 nfet diodes, so that these benches see the level the macro gives its filters.
.subckt vcas_fixture sup vcas
icas sup vcas dc 50n
xcas_a vcas vcas cas_1 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcas_b cas_1 cas_1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
