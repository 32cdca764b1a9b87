refsrc and offsrc output currents, recovery and start-up
.include ../circuits/refsrc.sp
.include ../circuits/offsrc.sp

vdd vdd 0 {vdd}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* Control driver, a kit buffer and inverter as in the top level
.subckt drive in out outb vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
xinv in vss vss vdd vdd outb sky130_fd_sc_hd__inv_2
.ends drive

* Start-up copy, on a steady supply until the start-up run ramps it from 0 in 100 us
vramp vddr 0 pwl(0 {vdd} 1 {vdd})
iref_r 0 irefrs dc 20u
riref_r irefrs 0 20meg
ciref_r irefrs 0 0.5p
vpin_r irefrs irefr 0
xref_r vddr 0 irefr 0 vddr vbnr vbpr idumpr thn25r thn35r thp25r thp35r busnr buspr
+ 0 vddr 0 vddr vddr 0 0 vddr 0 vddr vddr 0 refsrc
xoff_r vddr 0 vbnr vbpr 0 vddr busnr buspr 0 vddr 0 vddr vddr 0 0 vddr 0 vddr vddr 0 offsrc
xidump_r idumpr idumpr 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
rbusnr busnr 0 1meg
rbuspr buspr 0 1meg

.control
set num_threads=1
option reltol=1e-4
alter @vramp[pwl] = [ 0 0 100u 1.8 1 1.8 ]
tran 20n 5u 0 200n uic
let n = length(time) - 1
let ipin = i(vpin_r)
let vpinr = v(irefr)
let vr = v(vddr)
let imaster = ipin[n]*1e6
echo "startup_master_ua = $&imaster"
echo "points = $&n"
let k = 0
while k < length(time)
  let tt = time[k]
  let vv = vr[k]
  let pp = vpinr[k]
  let ii = ipin[k]
  echo "dbg $&tt $&vv $&pp $&ii"
  let k = k + 1 + floor(length(time)/30)
end
.endc
.end
