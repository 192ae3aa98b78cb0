* tone_words.sp  Word sources of a tone at LO/32
* Written by python3 -m ashmap.stimulus with the LO starting at 0.5 us;
* edit that module, not this file.
* Words (I+Q, Q-I) per data period: (43,-43), (60,0), (43,43), (0,60), (-43,43), (-60,0), (-43,-43), (0,-60)

vwa6 wa6 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*0} 5.161320e-07 {vdd*0} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*0} 5.345686e-07 {vdd*0} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*1} 5.622235e-07 {vdd*1} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
vwa5 wa5 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*1} 5.253503e-07 {vdd*1} 5.254003e-07 {vdd*1} 5.345686e-07 {vdd*1} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*1} 5.622235e-07 {vdd*1} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
vwa4 wa4 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*0} 5.161320e-07 {vdd*0} 5.161820e-07 {vdd*1} 5.253503e-07 {vdd*1} 5.254003e-07 {vdd*0} 5.345686e-07 {vdd*0} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*0} 5.530052e-07 {vdd*0} 5.530552e-07 {vdd*1} 5.622235e-07 {vdd*1} 5.622735e-07 {vdd*0} 5.714417e-07 {vdd*0} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
vwa3 wa3 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*1} 5.253503e-07 {vdd*1} 5.254003e-07 {vdd*1} 5.345686e-07 {vdd*1} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*1} 5.622235e-07 {vdd*1} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
vwa2 wa2 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*0} 5.161320e-07 {vdd*0} 5.161820e-07 {vdd*1} 5.253503e-07 {vdd*1} 5.254003e-07 {vdd*0} 5.345686e-07 {vdd*0} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*0} 5.530052e-07 {vdd*0} 5.530552e-07 {vdd*1} 5.622235e-07 {vdd*1} 5.622735e-07 {vdd*0} 5.714417e-07 {vdd*0} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
vwa1 wa1 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*1} 5.345686e-07 {vdd*1} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
vwa0 wa0 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*1} 5.345686e-07 {vdd*1} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
vwb6 wb6 0 pwl(0 {vdd*1} 5.069137e-07 {vdd*1} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*0} 5.345686e-07 {vdd*0} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*0} 5.530052e-07 {vdd*0} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*1} 5.806600e-07 {vdd*1}) r=5.069137e-07
vwb5 wb5 0 pwl(0 {vdd*1} 5.069137e-07 {vdd*1} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*1} 5.345686e-07 {vdd*1} 5.346186e-07 {vdd*1} 5.437869e-07 {vdd*1} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*1} 5.806600e-07 {vdd*1}) r=5.069137e-07
vwb4 wb4 0 pwl(0 {vdd*1} 5.069137e-07 {vdd*1} 5.069637e-07 {vdd*0} 5.161320e-07 {vdd*0} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*0} 5.345686e-07 {vdd*0} 5.346186e-07 {vdd*1} 5.437869e-07 {vdd*1} 5.438369e-07 {vdd*0} 5.530052e-07 {vdd*0} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*0} 5.714417e-07 {vdd*0} 5.714917e-07 {vdd*1} 5.806600e-07 {vdd*1}) r=5.069137e-07
vwb3 wb3 0 pwl(0 {vdd*1} 5.069137e-07 {vdd*1} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*1} 5.345686e-07 {vdd*1} 5.346186e-07 {vdd*1} 5.437869e-07 {vdd*1} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*1} 5.806600e-07 {vdd*1}) r=5.069137e-07
vwb2 wb2 0 pwl(0 {vdd*1} 5.069137e-07 {vdd*1} 5.069637e-07 {vdd*0} 5.161320e-07 {vdd*0} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*0} 5.345686e-07 {vdd*0} 5.346186e-07 {vdd*1} 5.437869e-07 {vdd*1} 5.438369e-07 {vdd*0} 5.530052e-07 {vdd*0} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*0} 5.714417e-07 {vdd*0} 5.714917e-07 {vdd*1} 5.806600e-07 {vdd*1}) r=5.069137e-07
vwb1 wb1 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*1} 5.345686e-07 {vdd*1} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
vwb0 wb0 0 pwl(0 {vdd*0} 5.069137e-07 {vdd*0} 5.069637e-07 {vdd*1} 5.161320e-07 {vdd*1} 5.161820e-07 {vdd*0} 5.253503e-07 {vdd*0} 5.254003e-07 {vdd*1} 5.345686e-07 {vdd*1} 5.346186e-07 {vdd*0} 5.437869e-07 {vdd*0} 5.438369e-07 {vdd*1} 5.530052e-07 {vdd*1} 5.530552e-07 {vdd*0} 5.622235e-07 {vdd*0} 5.622735e-07 {vdd*1} 5.714417e-07 {vdd*1} 5.714917e-07 {vdd*0} 5.806600e-07 {vdd*0}) r=5.069137e-07
