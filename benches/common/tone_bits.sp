* tone_bits.sp  Decoded bit sources of a tone at LO/32
* Written by python3 -m ashmap.stimulus --bits with the LO starting at 0.1 us;
* edit that module, not this file.
* Static words (62, 0) while the LO is held, then (I+Q, Q-I) per data period:
* (43,-43), (60,0), (43,43), (0,60), (-43,43), (-60,0), (-43,-43), (0,-60)

vd_a9 d_a9 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*0} 1.124871e-07 {vdd*0} 1.125371e-07 {vdd*1} 1.217054e-07 {vdd*1} 1.217554e-07 {vdd*0} 1.309237e-07 {vdd*0} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*0} 1.493602e-07 {vdd*0} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*0} 1.677968e-07 {vdd*0} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a8 d_a8 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*0} 1.124871e-07 {vdd*0} 1.125371e-07 {vdd*1} 1.217054e-07 {vdd*1} 1.217554e-07 {vdd*0} 1.309237e-07 {vdd*0} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*0} 1.493602e-07 {vdd*0} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*0} 1.677968e-07 {vdd*0} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a7 d_a7 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*1} 1.217054e-07 {vdd*1} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a6 d_a6 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*1} 1.217054e-07 {vdd*1} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a5 d_a5 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*1} 1.217054e-07 {vdd*1} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a4 d_a4 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*1} 1.217054e-07 {vdd*1} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a3 d_a3 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*1} 1.217054e-07 {vdd*1} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a2 d_a2 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*0} 1.124871e-07 {vdd*0} 1.125371e-07 {vdd*1} 1.217054e-07 {vdd*1} 1.217554e-07 {vdd*0} 1.309237e-07 {vdd*0} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*0} 1.493602e-07 {vdd*0} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*0} 1.677968e-07 {vdd*0} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a1 d_a1 0 pwl(0 {vdd*1} 9.405050e-08 {vdd*1} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_a0 d_a0 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_as d_as 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*0} 1.124871e-07 {vdd*0} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*0} 1.309237e-07 {vdd*0} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*1} 1.585785e-07 {vdd*1} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_b9 d_b9 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*0} 1.124871e-07 {vdd*0} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*0} 1.309237e-07 {vdd*0} 1.309737e-07 {vdd*1} 1.401419e-07 {vdd*1} 1.401919e-07 {vdd*0} 1.493602e-07 {vdd*0} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*0} 1.677968e-07 {vdd*0} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
vd_b8 d_b8 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*0} 1.124871e-07 {vdd*0} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*0} 1.309237e-07 {vdd*0} 1.309737e-07 {vdd*1} 1.401419e-07 {vdd*1} 1.401919e-07 {vdd*0} 1.493602e-07 {vdd*0} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*0} 1.677968e-07 {vdd*0} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
vd_b7 d_b7 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*1} 1.401419e-07 {vdd*1} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
vd_b6 d_b6 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*1} 1.401419e-07 {vdd*1} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
vd_b5 d_b5 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*1} 1.401419e-07 {vdd*1} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
vd_b4 d_b4 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*1} 1.401419e-07 {vdd*1} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
vd_b3 d_b3 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*1} 1.401419e-07 {vdd*1} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
vd_b2 d_b2 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*0} 1.124871e-07 {vdd*0} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*0} 1.309237e-07 {vdd*0} 1.309737e-07 {vdd*1} 1.401419e-07 {vdd*1} 1.401919e-07 {vdd*0} 1.493602e-07 {vdd*0} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*0} 1.677968e-07 {vdd*0} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
vd_b1 d_b1 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_b0 d_b0 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*0} 1.032688e-07 {vdd*0} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*1} 1.309237e-07 {vdd*1} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*1} 1.493602e-07 {vdd*1} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*0} 1.770151e-07 {vdd*0}) r=1.032688e-07
vd_bs d_bs 0 pwl(0 {vdd*0} 9.405050e-08 {vdd*0} 9.410050e-08 {vdd*1} 1.032688e-07 {vdd*1} 1.033188e-07 {vdd*1} 1.124871e-07 {vdd*1} 1.125371e-07 {vdd*0} 1.217054e-07 {vdd*0} 1.217554e-07 {vdd*0} 1.309237e-07 {vdd*0} 1.309737e-07 {vdd*0} 1.401419e-07 {vdd*0} 1.401919e-07 {vdd*0} 1.493602e-07 {vdd*0} 1.494102e-07 {vdd*0} 1.585785e-07 {vdd*0} 1.586285e-07 {vdd*1} 1.677968e-07 {vdd*1} 1.678468e-07 {vdd*1} 1.770151e-07 {vdd*1}) r=1.032688e-07
