* units.sp  Unit source mismatch at the corner for the model

* ==============================================================================
* Parameters
* ==============================================================================
* The kit's mismatch is switched on here alone, so that each of the 64 unit
* sources below draws its own deviation at this corner. The master stack of
* eight units sets their gate at the low range's unit current, and their
* drains sit at the cascode source's level.
.param MC_MM_SWITCH = 1
.param iu = 16.129u

* ==============================================================================
* Master stack and units
* ==============================================================================
iin    0    vb   {8*iu}
vd     d    0    0.4
xm0 vb vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm1 vb vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 vb vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3 vb vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4 vb vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5 vb vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm6 vb vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm7 vb vb 0 0 sky130_fd_pr__nfet_01v8 W=24 L=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
