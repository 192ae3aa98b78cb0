* tone_words_whole.sp  Word sources of a tone at LO/16
* Written by python3 -m ashmap.stimulus with the LO starting at 18 us;
* edit that module, not this file.
* Words (I+Q, Q-I) per data period: (43,-43), (43,43), (-43,43), (-43,-43)

vwa6 wa6 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*0} 1.800317e-05 {vdd*0} 1.800322e-05 {vdd*0} 1.801239e-05 {vdd*0} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwa5 wa5 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*1} 1.801239e-05 {vdd*1} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwa4 wa4 0 pwl(0 {vdd*0} 1.799395e-05 {vdd*0} 1.799400e-05 {vdd*0} 1.800317e-05 {vdd*0} 1.800322e-05 {vdd*0} 1.801239e-05 {vdd*0} 1.801244e-05 {vdd*0} 1.802161e-05 {vdd*0} 1.802166e-05 {vdd*0} 1.803082e-05 {vdd*0}) r=1.799395e-05
vwa3 wa3 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*1} 1.801239e-05 {vdd*1} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwa2 wa2 0 pwl(0 {vdd*0} 1.799395e-05 {vdd*0} 1.799400e-05 {vdd*0} 1.800317e-05 {vdd*0} 1.800322e-05 {vdd*0} 1.801239e-05 {vdd*0} 1.801244e-05 {vdd*0} 1.802161e-05 {vdd*0} 1.802166e-05 {vdd*0} 1.803082e-05 {vdd*0}) r=1.799395e-05
vwa1 wa1 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*1} 1.801239e-05 {vdd*1} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwa0 wa0 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*1} 1.801239e-05 {vdd*1} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwb6 wb6 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*0} 1.801239e-05 {vdd*0} 1.801244e-05 {vdd*0} 1.802161e-05 {vdd*0} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwb5 wb5 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*1} 1.801239e-05 {vdd*1} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwb4 wb4 0 pwl(0 {vdd*0} 1.799395e-05 {vdd*0} 1.799400e-05 {vdd*0} 1.800317e-05 {vdd*0} 1.800322e-05 {vdd*0} 1.801239e-05 {vdd*0} 1.801244e-05 {vdd*0} 1.802161e-05 {vdd*0} 1.802166e-05 {vdd*0} 1.803082e-05 {vdd*0}) r=1.799395e-05
vwb3 wb3 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*1} 1.801239e-05 {vdd*1} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwb2 wb2 0 pwl(0 {vdd*0} 1.799395e-05 {vdd*0} 1.799400e-05 {vdd*0} 1.800317e-05 {vdd*0} 1.800322e-05 {vdd*0} 1.801239e-05 {vdd*0} 1.801244e-05 {vdd*0} 1.802161e-05 {vdd*0} 1.802166e-05 {vdd*0} 1.803082e-05 {vdd*0}) r=1.799395e-05
vwb1 wb1 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*1} 1.801239e-05 {vdd*1} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
vwb0 wb0 0 pwl(0 {vdd*1} 1.799395e-05 {vdd*1} 1.799400e-05 {vdd*1} 1.800317e-05 {vdd*1} 1.800322e-05 {vdd*1} 1.801239e-05 {vdd*1} 1.801244e-05 {vdd*1} 1.802161e-05 {vdd*1} 1.802166e-05 {vdd*1} 1.803082e-05 {vdd*1}) r=1.799395e-05
