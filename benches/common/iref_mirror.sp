* ==============================================================================
* iref_mirror.sp  Bench source of IREF_EXT with a 1.4 V compliance
* ==============================================================================
* A PMOS cascode mirror on a 1.8 V rail of its own copies the current drawn
* from IN to OUT, with a ratio near one that the benches read back. Its output
* current falls once OUT passes about 1.4 V, the compliance of IREF_EXT. The
* cascode bias scales with the range so that the knee stays in place.

.subckt iref_mirror in out ibias=10u
VMIR   sup  0    1.8
IBIAS  cas  0    {ibias}
XME    cas  cas  sup  sup  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMA    a    in   sup  sup  sky130_fd_pr__pfet_01v8 W=1400 L=1 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMB    in   cas  a    a    sky130_fd_pr__pfet_01v8 W=1400 L=1 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMC    c    in   sup  sup  sky130_fd_pr__pfet_01v8 W=1400 L=1 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMD    out  cas  c    c    sky130_fd_pr__pfet_01v8 W=1400 L=1 nf=20
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
.ends
