# written by ip/layout/feltap.py from the drawn macro; make lef copies it here, so do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO feltap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN feltap 0 0 ;
  SIZE 191.520 BY 238.140 ;
  SYMMETRY X Y ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 40.0000 LAYER Metal4 ;
    ANTENNADIFFAREA 31.9200 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 189.520 136.350 191.520 136.650 ;
    END
  END OUT
  PIN VREFL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.8000 LAYER Metal3 ;
    PORT
      LAYER Metal3 ;
        RECT 14.730 0.000 15.030 2.000 ;
    END
  END VREFL
  PIN VREFH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.730 236.140 15.030 238.140 ;
    END
  END VREFH
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 60.330 236.140 60.630 238.140 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 64.110 236.140 64.410 238.140 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 75.450 236.140 75.750 238.140 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 79.230 236.140 79.530 238.140 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 90.150 236.140 90.450 238.140 ;
    END
  END TRIM4
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3600 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 127.950 236.140 128.250 238.140 ;
    END
  END IBIAS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4500 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 150.210 236.140 150.510 238.140 ;
    END
  END PD
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 20.430 0.000 20.730 2.000 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 26.310 0.000 26.610 2.000 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 32.190 0.000 32.490 2.000 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 38.490 0.000 38.790 2.000 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 44.370 0.000 44.670 2.000 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 50.250 0.000 50.550 2.000 ;
    END
  END D5
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 119.560 3.500 121.560 ;
        RECT 2.000 2.000 189.520 5.000 ;
        RECT 2.000 233.140 189.520 236.140 ;
        RECT 2.000 2.000 5.000 236.140 ;
        RECT 186.520 2.000 189.520 236.140 ;
      LAYER TopMetal1 ;
        RECT 2.400 2.400 189.120 4.600 ;
        RECT 2.400 233.540 189.120 235.740 ;
        RECT 2.400 2.400 4.600 235.740 ;
        RECT 186.920 2.400 189.120 235.740 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 129.560 7.500 131.560 ;
      LAYER Metal5 ;
        RECT 6.000 6.000 185.520 9.000 ;
        RECT 6.000 229.140 185.520 232.140 ;
        RECT 6.000 6.000 9.000 232.140 ;
        RECT 182.520 6.000 185.520 232.140 ;
      LAYER TopMetal1 ;
        RECT 6.400 6.400 185.120 8.600 ;
        RECT 6.400 229.540 185.120 231.740 ;
        RECT 6.400 6.400 8.600 231.740 ;
        RECT 182.920 6.400 185.120 231.740 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 2.000 189.520 236.140 ;
    LAYER Metal2 ;
      RECT 2.000 2.000 189.520 236.140 ;
    LAYER Metal3 ;
      RECT 2.000 2.000 189.520 236.140 ;
    LAYER Metal4 ;
      RECT 2.000 2.000 189.520 236.140 ;
    LAYER Metal5 ;
      RECT 2.000 2.000 189.520 236.140 ;
    LAYER TopMetal1 ;
      RECT 94.430 102.050 125.440 130.530 ;
      RECT 161.420 107.930 167.440 117.470 ;
      RECT 167.440 107.130 168.480 117.470 ;
      RECT 168.480 107.130 172.360 113.970 ;
  END
END feltap

END LIBRARY
