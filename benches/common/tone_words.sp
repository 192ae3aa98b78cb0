* tone_words.sp  Word sources of a tone at LO/32
* Written by python3 -m ashmap.stimulus with the LO starting at 0 us;
* edit that module, not this file.
* Words (I+Q, Q-I) per data period: (43,-43), (60,0), (43,43), (0,60), (-43,43), (-60,0), (-43,-43), (0,-60)

vwa6 wa6 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*0} 1.613201e-08 {vdd*0} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*0} 3.456858e-08 {vdd*0} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*1} 6.222345e-08 {vdd*1} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
vwa5 wa5 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*1} 2.535029e-08 {vdd*1} 2.540029e-08 {vdd*1} 3.456858e-08 {vdd*1} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*1} 6.222345e-08 {vdd*1} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
vwa4 wa4 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*0} 1.613201e-08 {vdd*0} 1.618201e-08 {vdd*1} 2.535029e-08 {vdd*1} 2.540029e-08 {vdd*0} 3.456858e-08 {vdd*0} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*0} 5.300516e-08 {vdd*0} 5.305516e-08 {vdd*1} 6.222345e-08 {vdd*1} 6.227345e-08 {vdd*0} 7.144174e-08 {vdd*0} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
vwa3 wa3 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*1} 2.535029e-08 {vdd*1} 2.540029e-08 {vdd*1} 3.456858e-08 {vdd*1} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*1} 6.222345e-08 {vdd*1} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
vwa2 wa2 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*0} 1.613201e-08 {vdd*0} 1.618201e-08 {vdd*1} 2.535029e-08 {vdd*1} 2.540029e-08 {vdd*0} 3.456858e-08 {vdd*0} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*0} 5.300516e-08 {vdd*0} 5.305516e-08 {vdd*1} 6.222345e-08 {vdd*1} 6.227345e-08 {vdd*0} 7.144174e-08 {vdd*0} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
vwa1 wa1 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*1} 3.456858e-08 {vdd*1} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
vwa0 wa0 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*1} 3.456858e-08 {vdd*1} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
vwb6 wb6 0 pwl(0 {vdd*1} 6.913717e-09 {vdd*1} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*0} 3.456858e-08 {vdd*0} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*0} 5.300516e-08 {vdd*0} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*1} 8.066003e-08 {vdd*1}) r=6.913717e-09
vwb5 wb5 0 pwl(0 {vdd*1} 6.913717e-09 {vdd*1} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*1} 3.456858e-08 {vdd*1} 3.461858e-08 {vdd*1} 4.378687e-08 {vdd*1} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*1} 8.066003e-08 {vdd*1}) r=6.913717e-09
vwb4 wb4 0 pwl(0 {vdd*1} 6.913717e-09 {vdd*1} 6.963717e-09 {vdd*0} 1.613201e-08 {vdd*0} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*0} 3.456858e-08 {vdd*0} 3.461858e-08 {vdd*1} 4.378687e-08 {vdd*1} 4.383687e-08 {vdd*0} 5.300516e-08 {vdd*0} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*0} 7.144174e-08 {vdd*0} 7.149174e-08 {vdd*1} 8.066003e-08 {vdd*1}) r=6.913717e-09
vwb3 wb3 0 pwl(0 {vdd*1} 6.913717e-09 {vdd*1} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*1} 3.456858e-08 {vdd*1} 3.461858e-08 {vdd*1} 4.378687e-08 {vdd*1} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*1} 8.066003e-08 {vdd*1}) r=6.913717e-09
vwb2 wb2 0 pwl(0 {vdd*1} 6.913717e-09 {vdd*1} 6.963717e-09 {vdd*0} 1.613201e-08 {vdd*0} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*0} 3.456858e-08 {vdd*0} 3.461858e-08 {vdd*1} 4.378687e-08 {vdd*1} 4.383687e-08 {vdd*0} 5.300516e-08 {vdd*0} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*0} 7.144174e-08 {vdd*0} 7.149174e-08 {vdd*1} 8.066003e-08 {vdd*1}) r=6.913717e-09
vwb1 wb1 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*1} 3.456858e-08 {vdd*1} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
vwb0 wb0 0 pwl(0 {vdd*0} 6.913717e-09 {vdd*0} 6.963717e-09 {vdd*1} 1.613201e-08 {vdd*1} 1.618201e-08 {vdd*0} 2.535029e-08 {vdd*0} 2.540029e-08 {vdd*1} 3.456858e-08 {vdd*1} 3.461858e-08 {vdd*0} 4.378687e-08 {vdd*0} 4.383687e-08 {vdd*1} 5.300516e-08 {vdd*1} 5.305516e-08 {vdd*0} 6.222345e-08 {vdd*0} 6.227345e-08 {vdd*1} 7.144174e-08 {vdd*1} 7.149174e-08 {vdd*0} 8.066003e-08 {vdd*0}) r=6.913717e-09
