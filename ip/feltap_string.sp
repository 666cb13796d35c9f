* feltap_string, typed out by ip/generate.py
.subckt feltap_string VREFH VREFL T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48
+ T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24
+ T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VSS

* tap 0 is the VREFL end itself, so it is no port

* 500 ohm units, 2 um wide for about 1.5% matching
* the layout's end dummies have both heads on VSS, so LVS drops them as shorted
xunit1 VREFL T1 VSS rppd w=2u l=3.6u
xunit2 T1 T2 VSS rppd w=2u l=3.6u
xunit3 T2 T3 VSS rppd w=2u l=3.6u
xunit4 T3 T4 VSS rppd w=2u l=3.6u
xunit5 T4 T5 VSS rppd w=2u l=3.6u
xunit6 T5 T6 VSS rppd w=2u l=3.6u
xunit7 T6 T7 VSS rppd w=2u l=3.6u
xunit8 T7 T8 VSS rppd w=2u l=3.6u
xunit9 T8 T9 VSS rppd w=2u l=3.6u
xunit10 T9 T10 VSS rppd w=2u l=3.6u
xunit11 T10 T11 VSS rppd w=2u l=3.6u
xunit12 T11 T12 VSS rppd w=2u l=3.6u
xunit13 T12 T13 VSS rppd w=2u l=3.6u
xunit14 T13 T14 VSS rppd w=2u l=3.6u
xunit15 T14 T15 VSS rppd w=2u l=3.6u
xunit16 T15 T16 VSS rppd w=2u l=3.6u
xunit17 T16 T17 VSS rppd w=2u l=3.6u
xunit18 T17 T18 VSS rppd w=2u l=3.6u
xunit19 T18 T19 VSS rppd w=2u l=3.6u
xunit20 T19 T20 VSS rppd w=2u l=3.6u
xunit21 T20 T21 VSS rppd w=2u l=3.6u
xunit22 T21 T22 VSS rppd w=2u l=3.6u
xunit23 T22 T23 VSS rppd w=2u l=3.6u
xunit24 T23 T24 VSS rppd w=2u l=3.6u
xunit25 T24 T25 VSS rppd w=2u l=3.6u
xunit26 T25 T26 VSS rppd w=2u l=3.6u
xunit27 T26 T27 VSS rppd w=2u l=3.6u
xunit28 T27 T28 VSS rppd w=2u l=3.6u
xunit29 T28 T29 VSS rppd w=2u l=3.6u
xunit30 T29 T30 VSS rppd w=2u l=3.6u
xunit31 T30 T31 VSS rppd w=2u l=3.6u
xunit32 T31 T32 VSS rppd w=2u l=3.6u
xunit33 T32 T33 VSS rppd w=2u l=3.6u
xunit34 T33 T34 VSS rppd w=2u l=3.6u
xunit35 T34 T35 VSS rppd w=2u l=3.6u
xunit36 T35 T36 VSS rppd w=2u l=3.6u
xunit37 T36 T37 VSS rppd w=2u l=3.6u
xunit38 T37 T38 VSS rppd w=2u l=3.6u
xunit39 T38 T39 VSS rppd w=2u l=3.6u
xunit40 T39 T40 VSS rppd w=2u l=3.6u
xunit41 T40 T41 VSS rppd w=2u l=3.6u
xunit42 T41 T42 VSS rppd w=2u l=3.6u
xunit43 T42 T43 VSS rppd w=2u l=3.6u
xunit44 T43 T44 VSS rppd w=2u l=3.6u
xunit45 T44 T45 VSS rppd w=2u l=3.6u
xunit46 T45 T46 VSS rppd w=2u l=3.6u
xunit47 T46 T47 VSS rppd w=2u l=3.6u
xunit48 T47 T48 VSS rppd w=2u l=3.6u
xunit49 T48 T49 VSS rppd w=2u l=3.6u
xunit50 T49 T50 VSS rppd w=2u l=3.6u
xunit51 T50 T51 VSS rppd w=2u l=3.6u
xunit52 T51 T52 VSS rppd w=2u l=3.6u
xunit53 T52 T53 VSS rppd w=2u l=3.6u
xunit54 T53 T54 VSS rppd w=2u l=3.6u
xunit55 T54 T55 VSS rppd w=2u l=3.6u
xunit56 T55 T56 VSS rppd w=2u l=3.6u
xunit57 T56 T57 VSS rppd w=2u l=3.6u
xunit58 T57 T58 VSS rppd w=2u l=3.6u
xunit59 T58 T59 VSS rppd w=2u l=3.6u
xunit60 T59 T60 VSS rppd w=2u l=3.6u
xunit61 T60 T61 VSS rppd w=2u l=3.6u
xunit62 T61 T62 VSS rppd w=2u l=3.6u
xunit63 T62 T63 VSS rppd w=2u l=3.6u
xunit64 T63 VREFH VSS rppd w=2u l=3.6u
.ends feltap_string
