* feltap7 settling, worst transitions at trim words 0, 16 and 31
* typed out by bench/sequences.py
.include ip/feltap7.sp
.include bench/feltap7/fixture.sp

* macro and slicer load
xdut vdd 0 vrefh vrefl ibias d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 pd out feltap7
cload out 0 {cload}

* code sequence 0 127 0 63 64 63 0 64 127 64 15 16 15 111 112 127 1 126 0 127 2, one block a trim word
vd6 d6_drive 0 pwl(0u 0 1.5u 0 1.5005u {vdd} 2u {vdd} 2.0005u 0 3u 0 3.0005u {vdd} 3.5u {vdd}
+ 3.5005u 0 4.5u 0 4.5005u {vdd} 6u {vdd} 6.0005u 0 7.5u 0 7.5005u {vdd} 9u {vdd}
+ 9.0005u 0 9.5u 0 9.5005u {vdd} 10u {vdd} 10.0005u 0 10.5u 0 10.5005u {vdd} 11u {vdd}
+ 11.0005u 0 13u 0 13.0005u {vdd} 13.5u {vdd} 13.5005u 0 14.5u 0 14.5005u {vdd} 15u {vdd}
+ 15.0005u 0 16u 0 16.0005u {vdd} 17.5u {vdd} 17.5005u 0 19u 0 19.0005u {vdd} 20.5u {vdd}
+ 20.5005u 0 21u 0 21.0005u {vdd} 21.5u {vdd} 21.5005u 0 22u 0 22.0005u {vdd} 22.5u {vdd}
+ 22.5005u 0 24.5u 0 24.5005u {vdd} 25u {vdd} 25.0005u 0 26u 0 26.0005u {vdd} 26.5u {vdd}
+ 26.5005u 0 27.5u 0 27.5005u {vdd} 29u {vdd} 29.0005u 0 30.5u 0 30.5005u {vdd} 32u {vdd}
+ 32.0005u 0 32.5u 0 32.5005u {vdd} 33u {vdd} 33.0005u 0 33.5u 0 33.5005u {vdd} 34u {vdd}
+ 34.0005u 0)
vd5 d5_drive 0 pwl(0u 0 1.5u 0 1.5005u {vdd} 2u {vdd} 2.0005u 0 2.5u 0 2.5005u {vdd} 3u {vdd}
+ 3.0005u 0 3.5u 0 3.5005u {vdd} 4u {vdd} 4.0005u 0 5u 0 5.0005u {vdd} 5.5u {vdd}
+ 5.5005u 0 7.5u 0 7.5005u {vdd} 9u {vdd} 9.0005u 0 9.5u 0 9.5005u {vdd} 10u {vdd}
+ 10.0005u 0 10.5u 0 10.5005u {vdd} 11u {vdd} 11.0005u 0 13u 0 13.0005u {vdd} 13.5u {vdd}
+ 13.5005u 0 14u 0 14.0005u {vdd} 14.5u {vdd} 14.5005u 0 15u 0 15.0005u {vdd} 15.5u {vdd}
+ 15.5005u 0 16.5u 0 16.5005u {vdd} 17u {vdd} 17.0005u 0 19u 0 19.0005u {vdd} 20.5u {vdd}
+ 20.5005u 0 21u 0 21.0005u {vdd} 21.5u {vdd} 21.5005u 0 22u 0 22.0005u {vdd} 22.5u {vdd}
+ 22.5005u 0 24.5u 0 24.5005u {vdd} 25u {vdd} 25.0005u 0 25.5u 0 25.5005u {vdd} 26u {vdd}
+ 26.0005u 0 26.5u 0 26.5005u {vdd} 27u {vdd} 27.0005u 0 28u 0 28.0005u {vdd} 28.5u {vdd}
+ 28.5005u 0 30.5u 0 30.5005u {vdd} 32u {vdd} 32.0005u 0 32.5u 0 32.5005u {vdd} 33u {vdd}
+ 33.0005u 0 33.5u 0 33.5005u {vdd} 34u {vdd} 34.0005u 0)
vd4 d4_drive 0 pwl(0u 0 1.5u 0 1.5005u {vdd} 2u {vdd} 2.0005u 0 2.5u 0 2.5005u {vdd} 3u {vdd}
+ 3.0005u 0 3.5u 0 3.5005u {vdd} 4u {vdd} 4.0005u 0 5u 0 5.0005u {vdd} 5.5u {vdd}
+ 5.5005u 0 6.5u 0 6.5005u {vdd} 7u {vdd} 7.0005u 0 8u 0 8.0005u {vdd} 9u {vdd}
+ 9.0005u 0 9.5u 0 9.5005u {vdd} 10u {vdd} 10.0005u 0 10.5u 0 10.5005u {vdd} 11u {vdd}
+ 11.0005u 0 13u 0 13.0005u {vdd} 13.5u {vdd} 13.5005u 0 14u 0 14.0005u {vdd} 14.5u {vdd}
+ 14.5005u 0 15u 0 15.0005u {vdd} 15.5u {vdd} 15.5005u 0 16.5u 0 16.5005u {vdd} 17u {vdd}
+ 17.0005u 0 18u 0 18.0005u {vdd} 18.5u {vdd} 18.5005u 0 19.5u 0 19.5005u {vdd} 20.5u {vdd}
+ 20.5005u 0 21u 0 21.0005u {vdd} 21.5u {vdd} 21.5005u 0 22u 0 22.0005u {vdd} 22.5u {vdd}
+ 22.5005u 0 24.5u 0 24.5005u {vdd} 25u {vdd} 25.0005u 0 25.5u 0 25.5005u {vdd} 26u {vdd}
+ 26.0005u 0 26.5u 0 26.5005u {vdd} 27u {vdd} 27.0005u 0 28u 0 28.0005u {vdd} 28.5u {vdd}
+ 28.5005u 0 29.5u 0 29.5005u {vdd} 30u {vdd} 30.0005u 0 31u 0 31.0005u {vdd} 32u {vdd}
+ 32.0005u 0 32.5u 0 32.5005u {vdd} 33u {vdd} 33.0005u 0 33.5u 0 33.5005u {vdd} 34u {vdd}
+ 34.0005u 0)
vd3 d3_drive 0 pwl(0u 0 1.5u 0 1.5005u {vdd} 2u {vdd} 2.0005u 0 2.5u 0 2.5005u {vdd} 3u {vdd}
+ 3.0005u 0 3.5u 0 3.5005u {vdd} 4u {vdd} 4.0005u 0 5u 0 5.0005u {vdd} 5.5u {vdd}
+ 5.5005u 0 6u 0 6.0005u {vdd} 6.5u {vdd} 6.5005u 0 7u 0 7.0005u {vdd} 8u {vdd}
+ 8.0005u 0 8.5u 0 8.5005u {vdd} 9u {vdd} 9.0005u 0 9.5u 0 9.5005u {vdd} 10u {vdd}
+ 10.0005u 0 10.5u 0 10.5005u {vdd} 11u {vdd} 11.0005u 0 13u 0 13.0005u {vdd} 13.5u {vdd}
+ 13.5005u 0 14u 0 14.0005u {vdd} 14.5u {vdd} 14.5005u 0 15u 0 15.0005u {vdd} 15.5u {vdd}
+ 15.5005u 0 16.5u 0 16.5005u {vdd} 17u {vdd} 17.0005u 0 17.5u 0 17.5005u {vdd} 18u {vdd}
+ 18.0005u 0 18.5u 0 18.5005u {vdd} 19.5u {vdd} 19.5005u 0 20u 0 20.0005u {vdd} 20.5u {vdd}
+ 20.5005u 0 21u 0 21.0005u {vdd} 21.5u {vdd} 21.5005u 0 22u 0 22.0005u {vdd} 22.5u {vdd}
+ 22.5005u 0 24.5u 0 24.5005u {vdd} 25u {vdd} 25.0005u 0 25.5u 0 25.5005u {vdd} 26u {vdd}
+ 26.0005u 0 26.5u 0 26.5005u {vdd} 27u {vdd} 27.0005u 0 28u 0 28.0005u {vdd} 28.5u {vdd}
+ 28.5005u 0 29u 0 29.0005u {vdd} 29.5u {vdd} 29.5005u 0 30u 0 30.0005u {vdd} 31u {vdd}
+ 31.0005u 0 31.5u 0 31.5005u {vdd} 32u {vdd} 32.0005u 0 32.5u 0 32.5005u {vdd} 33u {vdd}
+ 33.0005u 0 33.5u 0 33.5005u {vdd} 34u {vdd} 34.0005u 0)
vd2 d2_drive 0 pwl(0u 0 1.5u 0 1.5005u {vdd} 2u {vdd} 2.0005u 0 2.5u 0 2.5005u {vdd} 3u {vdd}
+ 3.0005u 0 3.5u 0 3.5005u {vdd} 4u {vdd} 4.0005u 0 5u 0 5.0005u {vdd} 5.5u {vdd}
+ 5.5005u 0 6u 0 6.0005u {vdd} 6.5u {vdd} 6.5005u 0 7u 0 7.0005u {vdd} 8u {vdd}
+ 8.0005u 0 8.5u 0 8.5005u {vdd} 9u {vdd} 9.0005u 0 9.5u 0 9.5005u {vdd} 10u {vdd}
+ 10.0005u 0 10.5u 0 10.5005u {vdd} 11u {vdd} 11.0005u 0 13u 0 13.0005u {vdd} 13.5u {vdd}
+ 13.5005u 0 14u 0 14.0005u {vdd} 14.5u {vdd} 14.5005u 0 15u 0 15.0005u {vdd} 15.5u {vdd}
+ 15.5005u 0 16.5u 0 16.5005u {vdd} 17u {vdd} 17.0005u 0 17.5u 0 17.5005u {vdd} 18u {vdd}
+ 18.0005u 0 18.5u 0 18.5005u {vdd} 19.5u {vdd} 19.5005u 0 20u 0 20.0005u {vdd} 20.5u {vdd}
+ 20.5005u 0 21u 0 21.0005u {vdd} 21.5u {vdd} 21.5005u 0 22u 0 22.0005u {vdd} 22.5u {vdd}
+ 22.5005u 0 24.5u 0 24.5005u {vdd} 25u {vdd} 25.0005u 0 25.5u 0 25.5005u {vdd} 26u {vdd}
+ 26.0005u 0 26.5u 0 26.5005u {vdd} 27u {vdd} 27.0005u 0 28u 0 28.0005u {vdd} 28.5u {vdd}
+ 28.5005u 0 29u 0 29.0005u {vdd} 29.5u {vdd} 29.5005u 0 30u 0 30.0005u {vdd} 31u {vdd}
+ 31.0005u 0 31.5u 0 31.5005u {vdd} 32u {vdd} 32.0005u 0 32.5u 0 32.5005u {vdd} 33u {vdd}
+ 33.0005u 0 33.5u 0 33.5005u {vdd} 34u {vdd} 34.0005u 0)
vd1 d1_drive 0 pwl(0u 0 1.5u 0 1.5005u {vdd} 2u {vdd} 2.0005u 0 2.5u 0 2.5005u {vdd} 3u {vdd}
+ 3.0005u 0 3.5u 0 3.5005u {vdd} 4u {vdd} 4.0005u 0 5u 0 5.0005u {vdd} 5.5u {vdd}
+ 5.5005u 0 6u 0 6.0005u {vdd} 6.5u {vdd} 6.5005u 0 7u 0 7.0005u {vdd} 8u {vdd}
+ 8.0005u 0 8.5u 0 8.5005u {vdd} 9u {vdd} 9.0005u 0 9.5u 0 9.5005u {vdd} 10u {vdd}
+ 10.0005u 0 10.5u 0 10.5005u {vdd} 11.5u {vdd} 11.5005u 0 13u 0 13.0005u {vdd} 13.5u {vdd}
+ 13.5005u 0 14u 0 14.0005u {vdd} 14.5u {vdd} 14.5005u 0 15u 0 15.0005u {vdd} 15.5u {vdd}
+ 15.5005u 0 16.5u 0 16.5005u {vdd} 17u {vdd} 17.0005u 0 17.5u 0 17.5005u {vdd} 18u {vdd}
+ 18.0005u 0 18.5u 0 18.5005u {vdd} 19.5u {vdd} 19.5005u 0 20u 0 20.0005u {vdd} 20.5u {vdd}
+ 20.5005u 0 21u 0 21.0005u {vdd} 21.5u {vdd} 21.5005u 0 22u 0 22.0005u {vdd} 23u {vdd}
+ 23.0005u 0 24.5u 0 24.5005u {vdd} 25u {vdd} 25.0005u 0 25.5u 0 25.5005u {vdd} 26u {vdd}
+ 26.0005u 0 26.5u 0 26.5005u {vdd} 27u {vdd} 27.0005u 0 28u 0 28.0005u {vdd} 28.5u {vdd}
+ 28.5005u 0 29u 0 29.0005u {vdd} 29.5u {vdd} 29.5005u 0 30u 0 30.0005u {vdd} 31u {vdd}
+ 31.0005u 0 31.5u 0 31.5005u {vdd} 32u {vdd} 32.0005u 0 32.5u 0 32.5005u {vdd} 33u {vdd}
+ 33.0005u 0 33.5u 0 33.5005u {vdd})
vd0 d0_drive 0 pwl(0u 0 1.5u 0 1.5005u {vdd} 2u {vdd} 2.0005u 0 2.5u 0 2.5005u {vdd} 3u {vdd}
+ 3.0005u 0 3.5u 0 3.5005u {vdd} 4u {vdd} 4.0005u 0 5u 0 5.0005u {vdd} 5.5u {vdd}
+ 5.5005u 0 6u 0 6.0005u {vdd} 6.5u {vdd} 6.5005u 0 7u 0 7.0005u {vdd} 8u {vdd}
+ 8.0005u 0 8.5u 0 8.5005u {vdd} 9.5u {vdd} 9.5005u 0 10.5u 0 10.5005u {vdd} 11u {vdd}
+ 11.0005u 0 13u 0 13.0005u {vdd} 13.5u {vdd} 13.5005u 0 14u 0 14.0005u {vdd} 14.5u {vdd}
+ 14.5005u 0 15u 0 15.0005u {vdd} 15.5u {vdd} 15.5005u 0 16.5u 0 16.5005u {vdd} 17u {vdd}
+ 17.0005u 0 17.5u 0 17.5005u {vdd} 18u {vdd} 18.0005u 0 18.5u 0 18.5005u {vdd} 19.5u {vdd}
+ 19.5005u 0 20u 0 20.0005u {vdd} 21u {vdd} 21.0005u 0 22u 0 22.0005u {vdd} 22.5u {vdd}
+ 22.5005u 0 24.5u 0 24.5005u {vdd} 25u {vdd} 25.0005u 0 25.5u 0 25.5005u {vdd} 26u {vdd}
+ 26.0005u 0 26.5u 0 26.5005u {vdd} 27u {vdd} 27.0005u 0 28u 0 28.0005u {vdd} 28.5u {vdd}
+ 28.5005u 0 29u 0 29.0005u {vdd} 29.5u {vdd} 29.5005u 0 30u 0 30.0005u {vdd} 31u {vdd}
+ 31.0005u 0 31.5u 0 31.5005u {vdd} 32.5u {vdd} 32.5005u 0 33.5u 0 33.5005u {vdd} 34u {vdd}
+ 34.0005u 0)

* trim word, changed while code 0 rests
vtrim4 trim4_drive 0 pwl(0u 0 11.5u 0 11.5005u {vdd})
vtrim3 trim3_drive 0 pwl(0u 0 23u 0 23.0005u {vdd})
vtrim2 trim2_drive 0 pwl(0u 0 23u 0 23.0005u {vdd})
vtrim1 trim1_drive 0 pwl(0u 0 23u 0 23.0005u {vdd})
vtrim0 trim0_drive 0 pwl(0u 0 23u 0 23.0005u {vdd})
vpd pd_drive 0 0

* KLU solves the extracted macro about three times faster than Sparse
.option klu

.control
save v(out)
tran 1n 34.5u
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out)
.endc
.end
