* feltap7_string, typed out by ip/generate.py
.subckt feltap7_string VREFH VREFL T127 T126 T125 T124 T123 T122 T121 T120 T119 T118 T117 T116 T115
+ T114 T113 T112 T111 T110 T109 T108 T107 T106 T105 T104 T103 T102 T101 T100 T99 T98 T97 T96 T95 T94
+ T93 T92 T91 T90 T89 T88 T87 T86 T85 T84 T83 T82 T81 T80 T79 T78 T77 T76 T75 T74 T73 T72 T71 T70
+ T69 T68 T67 T66 T65 T64 T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46
+ T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22
+ T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VSS

* tap 0 is the VREFL end itself, so it is no port

* 250 ohm units, 2 um wide, 1.66 um of body between heads
* the layout's end dummies have both heads on VSS, so LVS drops them as shorted
xunit1 VREFL T1 VSS rppd w=2u l=1.66u
xunit2 T1 T2 VSS rppd w=2u l=1.66u
xunit3 T2 T3 VSS rppd w=2u l=1.66u
xunit4 T3 T4 VSS rppd w=2u l=1.66u
xunit5 T4 T5 VSS rppd w=2u l=1.66u
xunit6 T5 T6 VSS rppd w=2u l=1.66u
xunit7 T6 T7 VSS rppd w=2u l=1.66u
xunit8 T7 T8 VSS rppd w=2u l=1.66u
xunit9 T8 T9 VSS rppd w=2u l=1.66u
xunit10 T9 T10 VSS rppd w=2u l=1.66u
xunit11 T10 T11 VSS rppd w=2u l=1.66u
xunit12 T11 T12 VSS rppd w=2u l=1.66u
xunit13 T12 T13 VSS rppd w=2u l=1.66u
xunit14 T13 T14 VSS rppd w=2u l=1.66u
xunit15 T14 T15 VSS rppd w=2u l=1.66u
xunit16 T15 T16 VSS rppd w=2u l=1.66u
xunit17 T16 T17 VSS rppd w=2u l=1.66u
xunit18 T17 T18 VSS rppd w=2u l=1.66u
xunit19 T18 T19 VSS rppd w=2u l=1.66u
xunit20 T19 T20 VSS rppd w=2u l=1.66u
xunit21 T20 T21 VSS rppd w=2u l=1.66u
xunit22 T21 T22 VSS rppd w=2u l=1.66u
xunit23 T22 T23 VSS rppd w=2u l=1.66u
xunit24 T23 T24 VSS rppd w=2u l=1.66u
xunit25 T24 T25 VSS rppd w=2u l=1.66u
xunit26 T25 T26 VSS rppd w=2u l=1.66u
xunit27 T26 T27 VSS rppd w=2u l=1.66u
xunit28 T27 T28 VSS rppd w=2u l=1.66u
xunit29 T28 T29 VSS rppd w=2u l=1.66u
xunit30 T29 T30 VSS rppd w=2u l=1.66u
xunit31 T30 T31 VSS rppd w=2u l=1.66u
xunit32 T31 T32 VSS rppd w=2u l=1.66u
xunit33 T32 T33 VSS rppd w=2u l=1.66u
xunit34 T33 T34 VSS rppd w=2u l=1.66u
xunit35 T34 T35 VSS rppd w=2u l=1.66u
xunit36 T35 T36 VSS rppd w=2u l=1.66u
xunit37 T36 T37 VSS rppd w=2u l=1.66u
xunit38 T37 T38 VSS rppd w=2u l=1.66u
xunit39 T38 T39 VSS rppd w=2u l=1.66u
xunit40 T39 T40 VSS rppd w=2u l=1.66u
xunit41 T40 T41 VSS rppd w=2u l=1.66u
xunit42 T41 T42 VSS rppd w=2u l=1.66u
xunit43 T42 T43 VSS rppd w=2u l=1.66u
xunit44 T43 T44 VSS rppd w=2u l=1.66u
xunit45 T44 T45 VSS rppd w=2u l=1.66u
xunit46 T45 T46 VSS rppd w=2u l=1.66u
xunit47 T46 T47 VSS rppd w=2u l=1.66u
xunit48 T47 T48 VSS rppd w=2u l=1.66u
xunit49 T48 T49 VSS rppd w=2u l=1.66u
xunit50 T49 T50 VSS rppd w=2u l=1.66u
xunit51 T50 T51 VSS rppd w=2u l=1.66u
xunit52 T51 T52 VSS rppd w=2u l=1.66u
xunit53 T52 T53 VSS rppd w=2u l=1.66u
xunit54 T53 T54 VSS rppd w=2u l=1.66u
xunit55 T54 T55 VSS rppd w=2u l=1.66u
xunit56 T55 T56 VSS rppd w=2u l=1.66u
xunit57 T56 T57 VSS rppd w=2u l=1.66u
xunit58 T57 T58 VSS rppd w=2u l=1.66u
xunit59 T58 T59 VSS rppd w=2u l=1.66u
xunit60 T59 T60 VSS rppd w=2u l=1.66u
xunit61 T60 T61 VSS rppd w=2u l=1.66u
xunit62 T61 T62 VSS rppd w=2u l=1.66u
xunit63 T62 T63 VSS rppd w=2u l=1.66u
xunit64 T63 T64 VSS rppd w=2u l=1.66u
xunit65 T64 T65 VSS rppd w=2u l=1.66u
xunit66 T65 T66 VSS rppd w=2u l=1.66u
xunit67 T66 T67 VSS rppd w=2u l=1.66u
xunit68 T67 T68 VSS rppd w=2u l=1.66u
xunit69 T68 T69 VSS rppd w=2u l=1.66u
xunit70 T69 T70 VSS rppd w=2u l=1.66u
xunit71 T70 T71 VSS rppd w=2u l=1.66u
xunit72 T71 T72 VSS rppd w=2u l=1.66u
xunit73 T72 T73 VSS rppd w=2u l=1.66u
xunit74 T73 T74 VSS rppd w=2u l=1.66u
xunit75 T74 T75 VSS rppd w=2u l=1.66u
xunit76 T75 T76 VSS rppd w=2u l=1.66u
xunit77 T76 T77 VSS rppd w=2u l=1.66u
xunit78 T77 T78 VSS rppd w=2u l=1.66u
xunit79 T78 T79 VSS rppd w=2u l=1.66u
xunit80 T79 T80 VSS rppd w=2u l=1.66u
xunit81 T80 T81 VSS rppd w=2u l=1.66u
xunit82 T81 T82 VSS rppd w=2u l=1.66u
xunit83 T82 T83 VSS rppd w=2u l=1.66u
xunit84 T83 T84 VSS rppd w=2u l=1.66u
xunit85 T84 T85 VSS rppd w=2u l=1.66u
xunit86 T85 T86 VSS rppd w=2u l=1.66u
xunit87 T86 T87 VSS rppd w=2u l=1.66u
xunit88 T87 T88 VSS rppd w=2u l=1.66u
xunit89 T88 T89 VSS rppd w=2u l=1.66u
xunit90 T89 T90 VSS rppd w=2u l=1.66u
xunit91 T90 T91 VSS rppd w=2u l=1.66u
xunit92 T91 T92 VSS rppd w=2u l=1.66u
xunit93 T92 T93 VSS rppd w=2u l=1.66u
xunit94 T93 T94 VSS rppd w=2u l=1.66u
xunit95 T94 T95 VSS rppd w=2u l=1.66u
xunit96 T95 T96 VSS rppd w=2u l=1.66u
xunit97 T96 T97 VSS rppd w=2u l=1.66u
xunit98 T97 T98 VSS rppd w=2u l=1.66u
xunit99 T98 T99 VSS rppd w=2u l=1.66u
xunit100 T99 T100 VSS rppd w=2u l=1.66u
xunit101 T100 T101 VSS rppd w=2u l=1.66u
xunit102 T101 T102 VSS rppd w=2u l=1.66u
xunit103 T102 T103 VSS rppd w=2u l=1.66u
xunit104 T103 T104 VSS rppd w=2u l=1.66u
xunit105 T104 T105 VSS rppd w=2u l=1.66u
xunit106 T105 T106 VSS rppd w=2u l=1.66u
xunit107 T106 T107 VSS rppd w=2u l=1.66u
xunit108 T107 T108 VSS rppd w=2u l=1.66u
xunit109 T108 T109 VSS rppd w=2u l=1.66u
xunit110 T109 T110 VSS rppd w=2u l=1.66u
xunit111 T110 T111 VSS rppd w=2u l=1.66u
xunit112 T111 T112 VSS rppd w=2u l=1.66u
xunit113 T112 T113 VSS rppd w=2u l=1.66u
xunit114 T113 T114 VSS rppd w=2u l=1.66u
xunit115 T114 T115 VSS rppd w=2u l=1.66u
xunit116 T115 T116 VSS rppd w=2u l=1.66u
xunit117 T116 T117 VSS rppd w=2u l=1.66u
xunit118 T117 T118 VSS rppd w=2u l=1.66u
xunit119 T118 T119 VSS rppd w=2u l=1.66u
xunit120 T119 T120 VSS rppd w=2u l=1.66u
xunit121 T120 T121 VSS rppd w=2u l=1.66u
xunit122 T121 T122 VSS rppd w=2u l=1.66u
xunit123 T122 T123 VSS rppd w=2u l=1.66u
xunit124 T123 T124 VSS rppd w=2u l=1.66u
xunit125 T124 T125 VSS rppd w=2u l=1.66u
xunit126 T125 T126 VSS rppd w=2u l=1.66u
xunit127 T126 T127 VSS rppd w=2u l=1.66u
xunit128 T127 VREFH VSS rppd w=2u l=1.66u
.ends feltap7_string
