* ============================================================================
* powerup.sp : power-up contents of the array, for the writing benches
* ============================================================================
* Cells start in a defined state so that the operating point settles no
* cell half way; each cell holds the parity of its word and bit.
.ic v(xdut.xarray.xcol0.xs0.xc0.q)=0 v(xdut.xarray.xcol0.xs0.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol1.xs0.xc0.q)={vdd} v(xdut.xarray.xcol1.xs0.xc0.qb)=0
.ic v(xdut.xarray.xcol2.xs0.xc0.q)=0 v(xdut.xarray.xcol2.xs0.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol3.xs0.xc0.q)={vdd} v(xdut.xarray.xcol3.xs0.xc0.qb)=0
.ic v(xdut.xarray.xcol4.xs0.xc0.q)=0 v(xdut.xarray.xcol4.xs0.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol5.xs0.xc0.q)={vdd} v(xdut.xarray.xcol5.xs0.xc0.qb)=0
.ic v(xdut.xarray.xcol6.xs0.xc0.q)=0 v(xdut.xarray.xcol6.xs0.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol7.xs0.xc0.q)={vdd} v(xdut.xarray.xcol7.xs0.xc0.qb)=0
.ic v(xdut.xarray.xcol8.xs0.xc0.q)=0 v(xdut.xarray.xcol8.xs0.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol9.xs0.xc0.q)={vdd} v(xdut.xarray.xcol9.xs0.xc0.qb)=0
.ic v(xdut.xarray.xcol10.xs0.xc0.q)=0 v(xdut.xarray.xcol10.xs0.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol11.xs0.xc0.q)={vdd} v(xdut.xarray.xcol11.xs0.xc0.qb)=0
.ic v(xdut.xarray.xcol12.xs0.xc0.q)=0 v(xdut.xarray.xcol12.xs0.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol13.xs0.xc0.q)={vdd} v(xdut.xarray.xcol13.xs0.xc0.qb)=0
.ic v(xdut.xarray.xcol14.xs0.xc0.q)=0 v(xdut.xarray.xcol14.xs0.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol15.xs0.xc0.q)={vdd} v(xdut.xarray.xcol15.xs0.xc0.qb)=0
.ic v(xdut.xarray.xcol0.xs0.xc1.q)={vdd} v(xdut.xarray.xcol0.xs0.xc1.qb)=0
.ic v(xdut.xarray.xcol1.xs0.xc1.q)=0 v(xdut.xarray.xcol1.xs0.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol2.xs0.xc1.q)={vdd} v(xdut.xarray.xcol2.xs0.xc1.qb)=0
.ic v(xdut.xarray.xcol3.xs0.xc1.q)=0 v(xdut.xarray.xcol3.xs0.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol4.xs0.xc1.q)={vdd} v(xdut.xarray.xcol4.xs0.xc1.qb)=0
.ic v(xdut.xarray.xcol5.xs0.xc1.q)=0 v(xdut.xarray.xcol5.xs0.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol6.xs0.xc1.q)={vdd} v(xdut.xarray.xcol6.xs0.xc1.qb)=0
.ic v(xdut.xarray.xcol7.xs0.xc1.q)=0 v(xdut.xarray.xcol7.xs0.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol8.xs0.xc1.q)={vdd} v(xdut.xarray.xcol8.xs0.xc1.qb)=0
.ic v(xdut.xarray.xcol9.xs0.xc1.q)=0 v(xdut.xarray.xcol9.xs0.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol10.xs0.xc1.q)={vdd} v(xdut.xarray.xcol10.xs0.xc1.qb)=0
.ic v(xdut.xarray.xcol11.xs0.xc1.q)=0 v(xdut.xarray.xcol11.xs0.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol12.xs0.xc1.q)={vdd} v(xdut.xarray.xcol12.xs0.xc1.qb)=0
.ic v(xdut.xarray.xcol13.xs0.xc1.q)=0 v(xdut.xarray.xcol13.xs0.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol14.xs0.xc1.q)={vdd} v(xdut.xarray.xcol14.xs0.xc1.qb)=0
.ic v(xdut.xarray.xcol15.xs0.xc1.q)=0 v(xdut.xarray.xcol15.xs0.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol0.xs0.xc2.q)=0 v(xdut.xarray.xcol0.xs0.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol1.xs0.xc2.q)={vdd} v(xdut.xarray.xcol1.xs0.xc2.qb)=0
.ic v(xdut.xarray.xcol2.xs0.xc2.q)=0 v(xdut.xarray.xcol2.xs0.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol3.xs0.xc2.q)={vdd} v(xdut.xarray.xcol3.xs0.xc2.qb)=0
.ic v(xdut.xarray.xcol4.xs0.xc2.q)=0 v(xdut.xarray.xcol4.xs0.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol5.xs0.xc2.q)={vdd} v(xdut.xarray.xcol5.xs0.xc2.qb)=0
.ic v(xdut.xarray.xcol6.xs0.xc2.q)=0 v(xdut.xarray.xcol6.xs0.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol7.xs0.xc2.q)={vdd} v(xdut.xarray.xcol7.xs0.xc2.qb)=0
.ic v(xdut.xarray.xcol8.xs0.xc2.q)=0 v(xdut.xarray.xcol8.xs0.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol9.xs0.xc2.q)={vdd} v(xdut.xarray.xcol9.xs0.xc2.qb)=0
.ic v(xdut.xarray.xcol10.xs0.xc2.q)=0 v(xdut.xarray.xcol10.xs0.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol11.xs0.xc2.q)={vdd} v(xdut.xarray.xcol11.xs0.xc2.qb)=0
.ic v(xdut.xarray.xcol12.xs0.xc2.q)=0 v(xdut.xarray.xcol12.xs0.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol13.xs0.xc2.q)={vdd} v(xdut.xarray.xcol13.xs0.xc2.qb)=0
.ic v(xdut.xarray.xcol14.xs0.xc2.q)=0 v(xdut.xarray.xcol14.xs0.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol15.xs0.xc2.q)={vdd} v(xdut.xarray.xcol15.xs0.xc2.qb)=0
.ic v(xdut.xarray.xcol0.xs0.xc3.q)={vdd} v(xdut.xarray.xcol0.xs0.xc3.qb)=0
.ic v(xdut.xarray.xcol1.xs0.xc3.q)=0 v(xdut.xarray.xcol1.xs0.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol2.xs0.xc3.q)={vdd} v(xdut.xarray.xcol2.xs0.xc3.qb)=0
.ic v(xdut.xarray.xcol3.xs0.xc3.q)=0 v(xdut.xarray.xcol3.xs0.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol4.xs0.xc3.q)={vdd} v(xdut.xarray.xcol4.xs0.xc3.qb)=0
.ic v(xdut.xarray.xcol5.xs0.xc3.q)=0 v(xdut.xarray.xcol5.xs0.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol6.xs0.xc3.q)={vdd} v(xdut.xarray.xcol6.xs0.xc3.qb)=0
.ic v(xdut.xarray.xcol7.xs0.xc3.q)=0 v(xdut.xarray.xcol7.xs0.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol8.xs0.xc3.q)={vdd} v(xdut.xarray.xcol8.xs0.xc3.qb)=0
.ic v(xdut.xarray.xcol9.xs0.xc3.q)=0 v(xdut.xarray.xcol9.xs0.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol10.xs0.xc3.q)={vdd} v(xdut.xarray.xcol10.xs0.xc3.qb)=0
.ic v(xdut.xarray.xcol11.xs0.xc3.q)=0 v(xdut.xarray.xcol11.xs0.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol12.xs0.xc3.q)={vdd} v(xdut.xarray.xcol12.xs0.xc3.qb)=0
.ic v(xdut.xarray.xcol13.xs0.xc3.q)=0 v(xdut.xarray.xcol13.xs0.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol14.xs0.xc3.q)={vdd} v(xdut.xarray.xcol14.xs0.xc3.qb)=0
.ic v(xdut.xarray.xcol15.xs0.xc3.q)=0 v(xdut.xarray.xcol15.xs0.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol0.xs0.xc4.q)=0 v(xdut.xarray.xcol0.xs0.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol1.xs0.xc4.q)={vdd} v(xdut.xarray.xcol1.xs0.xc4.qb)=0
.ic v(xdut.xarray.xcol2.xs0.xc4.q)=0 v(xdut.xarray.xcol2.xs0.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol3.xs0.xc4.q)={vdd} v(xdut.xarray.xcol3.xs0.xc4.qb)=0
.ic v(xdut.xarray.xcol4.xs0.xc4.q)=0 v(xdut.xarray.xcol4.xs0.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol5.xs0.xc4.q)={vdd} v(xdut.xarray.xcol5.xs0.xc4.qb)=0
.ic v(xdut.xarray.xcol6.xs0.xc4.q)=0 v(xdut.xarray.xcol6.xs0.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol7.xs0.xc4.q)={vdd} v(xdut.xarray.xcol7.xs0.xc4.qb)=0
.ic v(xdut.xarray.xcol8.xs0.xc4.q)=0 v(xdut.xarray.xcol8.xs0.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol9.xs0.xc4.q)={vdd} v(xdut.xarray.xcol9.xs0.xc4.qb)=0
.ic v(xdut.xarray.xcol10.xs0.xc4.q)=0 v(xdut.xarray.xcol10.xs0.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol11.xs0.xc4.q)={vdd} v(xdut.xarray.xcol11.xs0.xc4.qb)=0
.ic v(xdut.xarray.xcol12.xs0.xc4.q)=0 v(xdut.xarray.xcol12.xs0.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol13.xs0.xc4.q)={vdd} v(xdut.xarray.xcol13.xs0.xc4.qb)=0
.ic v(xdut.xarray.xcol14.xs0.xc4.q)=0 v(xdut.xarray.xcol14.xs0.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol15.xs0.xc4.q)={vdd} v(xdut.xarray.xcol15.xs0.xc4.qb)=0
.ic v(xdut.xarray.xcol0.xs0.xc5.q)={vdd} v(xdut.xarray.xcol0.xs0.xc5.qb)=0
.ic v(xdut.xarray.xcol1.xs0.xc5.q)=0 v(xdut.xarray.xcol1.xs0.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol2.xs0.xc5.q)={vdd} v(xdut.xarray.xcol2.xs0.xc5.qb)=0
.ic v(xdut.xarray.xcol3.xs0.xc5.q)=0 v(xdut.xarray.xcol3.xs0.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol4.xs0.xc5.q)={vdd} v(xdut.xarray.xcol4.xs0.xc5.qb)=0
.ic v(xdut.xarray.xcol5.xs0.xc5.q)=0 v(xdut.xarray.xcol5.xs0.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol6.xs0.xc5.q)={vdd} v(xdut.xarray.xcol6.xs0.xc5.qb)=0
.ic v(xdut.xarray.xcol7.xs0.xc5.q)=0 v(xdut.xarray.xcol7.xs0.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol8.xs0.xc5.q)={vdd} v(xdut.xarray.xcol8.xs0.xc5.qb)=0
.ic v(xdut.xarray.xcol9.xs0.xc5.q)=0 v(xdut.xarray.xcol9.xs0.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol10.xs0.xc5.q)={vdd} v(xdut.xarray.xcol10.xs0.xc5.qb)=0
.ic v(xdut.xarray.xcol11.xs0.xc5.q)=0 v(xdut.xarray.xcol11.xs0.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol12.xs0.xc5.q)={vdd} v(xdut.xarray.xcol12.xs0.xc5.qb)=0
.ic v(xdut.xarray.xcol13.xs0.xc5.q)=0 v(xdut.xarray.xcol13.xs0.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol14.xs0.xc5.q)={vdd} v(xdut.xarray.xcol14.xs0.xc5.qb)=0
.ic v(xdut.xarray.xcol15.xs0.xc5.q)=0 v(xdut.xarray.xcol15.xs0.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol0.xs0.xc6.q)=0 v(xdut.xarray.xcol0.xs0.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol1.xs0.xc6.q)={vdd} v(xdut.xarray.xcol1.xs0.xc6.qb)=0
.ic v(xdut.xarray.xcol2.xs0.xc6.q)=0 v(xdut.xarray.xcol2.xs0.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol3.xs0.xc6.q)={vdd} v(xdut.xarray.xcol3.xs0.xc6.qb)=0
.ic v(xdut.xarray.xcol4.xs0.xc6.q)=0 v(xdut.xarray.xcol4.xs0.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol5.xs0.xc6.q)={vdd} v(xdut.xarray.xcol5.xs0.xc6.qb)=0
.ic v(xdut.xarray.xcol6.xs0.xc6.q)=0 v(xdut.xarray.xcol6.xs0.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol7.xs0.xc6.q)={vdd} v(xdut.xarray.xcol7.xs0.xc6.qb)=0
.ic v(xdut.xarray.xcol8.xs0.xc6.q)=0 v(xdut.xarray.xcol8.xs0.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol9.xs0.xc6.q)={vdd} v(xdut.xarray.xcol9.xs0.xc6.qb)=0
.ic v(xdut.xarray.xcol10.xs0.xc6.q)=0 v(xdut.xarray.xcol10.xs0.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol11.xs0.xc6.q)={vdd} v(xdut.xarray.xcol11.xs0.xc6.qb)=0
.ic v(xdut.xarray.xcol12.xs0.xc6.q)=0 v(xdut.xarray.xcol12.xs0.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol13.xs0.xc6.q)={vdd} v(xdut.xarray.xcol13.xs0.xc6.qb)=0
.ic v(xdut.xarray.xcol14.xs0.xc6.q)=0 v(xdut.xarray.xcol14.xs0.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol15.xs0.xc6.q)={vdd} v(xdut.xarray.xcol15.xs0.xc6.qb)=0
.ic v(xdut.xarray.xcol0.xs0.xc7.q)={vdd} v(xdut.xarray.xcol0.xs0.xc7.qb)=0
.ic v(xdut.xarray.xcol1.xs0.xc7.q)=0 v(xdut.xarray.xcol1.xs0.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol2.xs0.xc7.q)={vdd} v(xdut.xarray.xcol2.xs0.xc7.qb)=0
.ic v(xdut.xarray.xcol3.xs0.xc7.q)=0 v(xdut.xarray.xcol3.xs0.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol4.xs0.xc7.q)={vdd} v(xdut.xarray.xcol4.xs0.xc7.qb)=0
.ic v(xdut.xarray.xcol5.xs0.xc7.q)=0 v(xdut.xarray.xcol5.xs0.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol6.xs0.xc7.q)={vdd} v(xdut.xarray.xcol6.xs0.xc7.qb)=0
.ic v(xdut.xarray.xcol7.xs0.xc7.q)=0 v(xdut.xarray.xcol7.xs0.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol8.xs0.xc7.q)={vdd} v(xdut.xarray.xcol8.xs0.xc7.qb)=0
.ic v(xdut.xarray.xcol9.xs0.xc7.q)=0 v(xdut.xarray.xcol9.xs0.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol10.xs0.xc7.q)={vdd} v(xdut.xarray.xcol10.xs0.xc7.qb)=0
.ic v(xdut.xarray.xcol11.xs0.xc7.q)=0 v(xdut.xarray.xcol11.xs0.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol12.xs0.xc7.q)={vdd} v(xdut.xarray.xcol12.xs0.xc7.qb)=0
.ic v(xdut.xarray.xcol13.xs0.xc7.q)=0 v(xdut.xarray.xcol13.xs0.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol14.xs0.xc7.q)={vdd} v(xdut.xarray.xcol14.xs0.xc7.qb)=0
.ic v(xdut.xarray.xcol15.xs0.xc7.q)=0 v(xdut.xarray.xcol15.xs0.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol0.xs1.xc0.q)=0 v(xdut.xarray.xcol0.xs1.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol1.xs1.xc0.q)={vdd} v(xdut.xarray.xcol1.xs1.xc0.qb)=0
.ic v(xdut.xarray.xcol2.xs1.xc0.q)=0 v(xdut.xarray.xcol2.xs1.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol3.xs1.xc0.q)={vdd} v(xdut.xarray.xcol3.xs1.xc0.qb)=0
.ic v(xdut.xarray.xcol4.xs1.xc0.q)=0 v(xdut.xarray.xcol4.xs1.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol5.xs1.xc0.q)={vdd} v(xdut.xarray.xcol5.xs1.xc0.qb)=0
.ic v(xdut.xarray.xcol6.xs1.xc0.q)=0 v(xdut.xarray.xcol6.xs1.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol7.xs1.xc0.q)={vdd} v(xdut.xarray.xcol7.xs1.xc0.qb)=0
.ic v(xdut.xarray.xcol8.xs1.xc0.q)=0 v(xdut.xarray.xcol8.xs1.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol9.xs1.xc0.q)={vdd} v(xdut.xarray.xcol9.xs1.xc0.qb)=0
.ic v(xdut.xarray.xcol10.xs1.xc0.q)=0 v(xdut.xarray.xcol10.xs1.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol11.xs1.xc0.q)={vdd} v(xdut.xarray.xcol11.xs1.xc0.qb)=0
.ic v(xdut.xarray.xcol12.xs1.xc0.q)=0 v(xdut.xarray.xcol12.xs1.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol13.xs1.xc0.q)={vdd} v(xdut.xarray.xcol13.xs1.xc0.qb)=0
.ic v(xdut.xarray.xcol14.xs1.xc0.q)=0 v(xdut.xarray.xcol14.xs1.xc0.qb)={vdd}
.ic v(xdut.xarray.xcol15.xs1.xc0.q)={vdd} v(xdut.xarray.xcol15.xs1.xc0.qb)=0
.ic v(xdut.xarray.xcol0.xs1.xc1.q)={vdd} v(xdut.xarray.xcol0.xs1.xc1.qb)=0
.ic v(xdut.xarray.xcol1.xs1.xc1.q)=0 v(xdut.xarray.xcol1.xs1.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol2.xs1.xc1.q)={vdd} v(xdut.xarray.xcol2.xs1.xc1.qb)=0
.ic v(xdut.xarray.xcol3.xs1.xc1.q)=0 v(xdut.xarray.xcol3.xs1.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol4.xs1.xc1.q)={vdd} v(xdut.xarray.xcol4.xs1.xc1.qb)=0
.ic v(xdut.xarray.xcol5.xs1.xc1.q)=0 v(xdut.xarray.xcol5.xs1.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol6.xs1.xc1.q)={vdd} v(xdut.xarray.xcol6.xs1.xc1.qb)=0
.ic v(xdut.xarray.xcol7.xs1.xc1.q)=0 v(xdut.xarray.xcol7.xs1.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol8.xs1.xc1.q)={vdd} v(xdut.xarray.xcol8.xs1.xc1.qb)=0
.ic v(xdut.xarray.xcol9.xs1.xc1.q)=0 v(xdut.xarray.xcol9.xs1.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol10.xs1.xc1.q)={vdd} v(xdut.xarray.xcol10.xs1.xc1.qb)=0
.ic v(xdut.xarray.xcol11.xs1.xc1.q)=0 v(xdut.xarray.xcol11.xs1.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol12.xs1.xc1.q)={vdd} v(xdut.xarray.xcol12.xs1.xc1.qb)=0
.ic v(xdut.xarray.xcol13.xs1.xc1.q)=0 v(xdut.xarray.xcol13.xs1.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol14.xs1.xc1.q)={vdd} v(xdut.xarray.xcol14.xs1.xc1.qb)=0
.ic v(xdut.xarray.xcol15.xs1.xc1.q)=0 v(xdut.xarray.xcol15.xs1.xc1.qb)={vdd}
.ic v(xdut.xarray.xcol0.xs1.xc2.q)=0 v(xdut.xarray.xcol0.xs1.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol1.xs1.xc2.q)={vdd} v(xdut.xarray.xcol1.xs1.xc2.qb)=0
.ic v(xdut.xarray.xcol2.xs1.xc2.q)=0 v(xdut.xarray.xcol2.xs1.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol3.xs1.xc2.q)={vdd} v(xdut.xarray.xcol3.xs1.xc2.qb)=0
.ic v(xdut.xarray.xcol4.xs1.xc2.q)=0 v(xdut.xarray.xcol4.xs1.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol5.xs1.xc2.q)={vdd} v(xdut.xarray.xcol5.xs1.xc2.qb)=0
.ic v(xdut.xarray.xcol6.xs1.xc2.q)=0 v(xdut.xarray.xcol6.xs1.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol7.xs1.xc2.q)={vdd} v(xdut.xarray.xcol7.xs1.xc2.qb)=0
.ic v(xdut.xarray.xcol8.xs1.xc2.q)=0 v(xdut.xarray.xcol8.xs1.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol9.xs1.xc2.q)={vdd} v(xdut.xarray.xcol9.xs1.xc2.qb)=0
.ic v(xdut.xarray.xcol10.xs1.xc2.q)=0 v(xdut.xarray.xcol10.xs1.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol11.xs1.xc2.q)={vdd} v(xdut.xarray.xcol11.xs1.xc2.qb)=0
.ic v(xdut.xarray.xcol12.xs1.xc2.q)=0 v(xdut.xarray.xcol12.xs1.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol13.xs1.xc2.q)={vdd} v(xdut.xarray.xcol13.xs1.xc2.qb)=0
.ic v(xdut.xarray.xcol14.xs1.xc2.q)=0 v(xdut.xarray.xcol14.xs1.xc2.qb)={vdd}
.ic v(xdut.xarray.xcol15.xs1.xc2.q)={vdd} v(xdut.xarray.xcol15.xs1.xc2.qb)=0
.ic v(xdut.xarray.xcol0.xs1.xc3.q)={vdd} v(xdut.xarray.xcol0.xs1.xc3.qb)=0
.ic v(xdut.xarray.xcol1.xs1.xc3.q)=0 v(xdut.xarray.xcol1.xs1.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol2.xs1.xc3.q)={vdd} v(xdut.xarray.xcol2.xs1.xc3.qb)=0
.ic v(xdut.xarray.xcol3.xs1.xc3.q)=0 v(xdut.xarray.xcol3.xs1.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol4.xs1.xc3.q)={vdd} v(xdut.xarray.xcol4.xs1.xc3.qb)=0
.ic v(xdut.xarray.xcol5.xs1.xc3.q)=0 v(xdut.xarray.xcol5.xs1.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol6.xs1.xc3.q)={vdd} v(xdut.xarray.xcol6.xs1.xc3.qb)=0
.ic v(xdut.xarray.xcol7.xs1.xc3.q)=0 v(xdut.xarray.xcol7.xs1.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol8.xs1.xc3.q)={vdd} v(xdut.xarray.xcol8.xs1.xc3.qb)=0
.ic v(xdut.xarray.xcol9.xs1.xc3.q)=0 v(xdut.xarray.xcol9.xs1.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol10.xs1.xc3.q)={vdd} v(xdut.xarray.xcol10.xs1.xc3.qb)=0
.ic v(xdut.xarray.xcol11.xs1.xc3.q)=0 v(xdut.xarray.xcol11.xs1.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol12.xs1.xc3.q)={vdd} v(xdut.xarray.xcol12.xs1.xc3.qb)=0
.ic v(xdut.xarray.xcol13.xs1.xc3.q)=0 v(xdut.xarray.xcol13.xs1.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol14.xs1.xc3.q)={vdd} v(xdut.xarray.xcol14.xs1.xc3.qb)=0
.ic v(xdut.xarray.xcol15.xs1.xc3.q)=0 v(xdut.xarray.xcol15.xs1.xc3.qb)={vdd}
.ic v(xdut.xarray.xcol0.xs1.xc4.q)=0 v(xdut.xarray.xcol0.xs1.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol1.xs1.xc4.q)={vdd} v(xdut.xarray.xcol1.xs1.xc4.qb)=0
.ic v(xdut.xarray.xcol2.xs1.xc4.q)=0 v(xdut.xarray.xcol2.xs1.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol3.xs1.xc4.q)={vdd} v(xdut.xarray.xcol3.xs1.xc4.qb)=0
.ic v(xdut.xarray.xcol4.xs1.xc4.q)=0 v(xdut.xarray.xcol4.xs1.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol5.xs1.xc4.q)={vdd} v(xdut.xarray.xcol5.xs1.xc4.qb)=0
.ic v(xdut.xarray.xcol6.xs1.xc4.q)=0 v(xdut.xarray.xcol6.xs1.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol7.xs1.xc4.q)={vdd} v(xdut.xarray.xcol7.xs1.xc4.qb)=0
.ic v(xdut.xarray.xcol8.xs1.xc4.q)=0 v(xdut.xarray.xcol8.xs1.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol9.xs1.xc4.q)={vdd} v(xdut.xarray.xcol9.xs1.xc4.qb)=0
.ic v(xdut.xarray.xcol10.xs1.xc4.q)=0 v(xdut.xarray.xcol10.xs1.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol11.xs1.xc4.q)={vdd} v(xdut.xarray.xcol11.xs1.xc4.qb)=0
.ic v(xdut.xarray.xcol12.xs1.xc4.q)=0 v(xdut.xarray.xcol12.xs1.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol13.xs1.xc4.q)={vdd} v(xdut.xarray.xcol13.xs1.xc4.qb)=0
.ic v(xdut.xarray.xcol14.xs1.xc4.q)=0 v(xdut.xarray.xcol14.xs1.xc4.qb)={vdd}
.ic v(xdut.xarray.xcol15.xs1.xc4.q)={vdd} v(xdut.xarray.xcol15.xs1.xc4.qb)=0
.ic v(xdut.xarray.xcol0.xs1.xc5.q)={vdd} v(xdut.xarray.xcol0.xs1.xc5.qb)=0
.ic v(xdut.xarray.xcol1.xs1.xc5.q)=0 v(xdut.xarray.xcol1.xs1.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol2.xs1.xc5.q)={vdd} v(xdut.xarray.xcol2.xs1.xc5.qb)=0
.ic v(xdut.xarray.xcol3.xs1.xc5.q)=0 v(xdut.xarray.xcol3.xs1.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol4.xs1.xc5.q)={vdd} v(xdut.xarray.xcol4.xs1.xc5.qb)=0
.ic v(xdut.xarray.xcol5.xs1.xc5.q)=0 v(xdut.xarray.xcol5.xs1.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol6.xs1.xc5.q)={vdd} v(xdut.xarray.xcol6.xs1.xc5.qb)=0
.ic v(xdut.xarray.xcol7.xs1.xc5.q)=0 v(xdut.xarray.xcol7.xs1.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol8.xs1.xc5.q)={vdd} v(xdut.xarray.xcol8.xs1.xc5.qb)=0
.ic v(xdut.xarray.xcol9.xs1.xc5.q)=0 v(xdut.xarray.xcol9.xs1.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol10.xs1.xc5.q)={vdd} v(xdut.xarray.xcol10.xs1.xc5.qb)=0
.ic v(xdut.xarray.xcol11.xs1.xc5.q)=0 v(xdut.xarray.xcol11.xs1.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol12.xs1.xc5.q)={vdd} v(xdut.xarray.xcol12.xs1.xc5.qb)=0
.ic v(xdut.xarray.xcol13.xs1.xc5.q)=0 v(xdut.xarray.xcol13.xs1.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol14.xs1.xc5.q)={vdd} v(xdut.xarray.xcol14.xs1.xc5.qb)=0
.ic v(xdut.xarray.xcol15.xs1.xc5.q)=0 v(xdut.xarray.xcol15.xs1.xc5.qb)={vdd}
.ic v(xdut.xarray.xcol0.xs1.xc6.q)=0 v(xdut.xarray.xcol0.xs1.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol1.xs1.xc6.q)={vdd} v(xdut.xarray.xcol1.xs1.xc6.qb)=0
.ic v(xdut.xarray.xcol2.xs1.xc6.q)=0 v(xdut.xarray.xcol2.xs1.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol3.xs1.xc6.q)={vdd} v(xdut.xarray.xcol3.xs1.xc6.qb)=0
.ic v(xdut.xarray.xcol4.xs1.xc6.q)=0 v(xdut.xarray.xcol4.xs1.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol5.xs1.xc6.q)={vdd} v(xdut.xarray.xcol5.xs1.xc6.qb)=0
.ic v(xdut.xarray.xcol6.xs1.xc6.q)=0 v(xdut.xarray.xcol6.xs1.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol7.xs1.xc6.q)={vdd} v(xdut.xarray.xcol7.xs1.xc6.qb)=0
.ic v(xdut.xarray.xcol8.xs1.xc6.q)=0 v(xdut.xarray.xcol8.xs1.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol9.xs1.xc6.q)={vdd} v(xdut.xarray.xcol9.xs1.xc6.qb)=0
.ic v(xdut.xarray.xcol10.xs1.xc6.q)=0 v(xdut.xarray.xcol10.xs1.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol11.xs1.xc6.q)={vdd} v(xdut.xarray.xcol11.xs1.xc6.qb)=0
.ic v(xdut.xarray.xcol12.xs1.xc6.q)=0 v(xdut.xarray.xcol12.xs1.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol13.xs1.xc6.q)={vdd} v(xdut.xarray.xcol13.xs1.xc6.qb)=0
.ic v(xdut.xarray.xcol14.xs1.xc6.q)=0 v(xdut.xarray.xcol14.xs1.xc6.qb)={vdd}
.ic v(xdut.xarray.xcol15.xs1.xc6.q)={vdd} v(xdut.xarray.xcol15.xs1.xc6.qb)=0
.ic v(xdut.xarray.xcol0.xs1.xc7.q)={vdd} v(xdut.xarray.xcol0.xs1.xc7.qb)=0
.ic v(xdut.xarray.xcol1.xs1.xc7.q)=0 v(xdut.xarray.xcol1.xs1.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol2.xs1.xc7.q)={vdd} v(xdut.xarray.xcol2.xs1.xc7.qb)=0
.ic v(xdut.xarray.xcol3.xs1.xc7.q)=0 v(xdut.xarray.xcol3.xs1.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol4.xs1.xc7.q)={vdd} v(xdut.xarray.xcol4.xs1.xc7.qb)=0
.ic v(xdut.xarray.xcol5.xs1.xc7.q)=0 v(xdut.xarray.xcol5.xs1.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol6.xs1.xc7.q)={vdd} v(xdut.xarray.xcol6.xs1.xc7.qb)=0
.ic v(xdut.xarray.xcol7.xs1.xc7.q)=0 v(xdut.xarray.xcol7.xs1.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol8.xs1.xc7.q)={vdd} v(xdut.xarray.xcol8.xs1.xc7.qb)=0
.ic v(xdut.xarray.xcol9.xs1.xc7.q)=0 v(xdut.xarray.xcol9.xs1.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol10.xs1.xc7.q)={vdd} v(xdut.xarray.xcol10.xs1.xc7.qb)=0
.ic v(xdut.xarray.xcol11.xs1.xc7.q)=0 v(xdut.xarray.xcol11.xs1.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol12.xs1.xc7.q)={vdd} v(xdut.xarray.xcol12.xs1.xc7.qb)=0
.ic v(xdut.xarray.xcol13.xs1.xc7.q)=0 v(xdut.xarray.xcol13.xs1.xc7.qb)={vdd}
.ic v(xdut.xarray.xcol14.xs1.xc7.q)={vdd} v(xdut.xarray.xcol14.xs1.xc7.qb)=0
.ic v(xdut.xarray.xcol15.xs1.xc7.q)=0 v(xdut.xarray.xcol15.xs1.xc7.qb)={vdd}
