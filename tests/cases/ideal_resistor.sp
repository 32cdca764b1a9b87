* Probe points, one of them ideal
.subckt probes a b c d vss
rstrap a c sky130_fd_pr__res_generic_m1 w=0.14 l=1
xpoly c d sky130_fd_pr__res_generic_po w=0.33 l=2
rprobe a
+ b 1
cwire d vss 10f
.ends probes
