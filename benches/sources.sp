start-up scratch
.include /tmp/gen/diag_ref.sp
vdd vdd 0 {vdd}
vramp vddr 0 pwl(0 0 100u {vdd} 1 {vdd})
iref_r 0 irefrs dc 20u
riref_r irefrs 0 20meg
ciref_r irefrs 0 0.5p
vpin_r irefrs irefr 0
xref_r vddr 0 irefr 0 vddr vbnr vbpr idumpr thn25r thn35r thp25r thp35r busnr buspr
+ 0 vddr 0 vddr vddr 0 0 vddr 0 vddr vddr 0 diagsrc
xidump_r idumpr idumpr 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
rbusnr busnr 0 1meg
rbuspr buspr 0 1meg
.control
set num_threads=1
option reltol=1e-4
tran 20n 1u 0 200n uic
let n = length(time) - 1
echo "points = $&n"
let ipin = i(vpin_r)
let im = ipin[n]*1e6
echo "imaster = $&im"
.endc
.end
