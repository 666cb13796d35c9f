# written by ip/layout/feltap.py from the drawn macro; make lef copies it here, so do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO feltap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN feltap 0 0 ;
  SIZE 201.600 BY 234.360 ;
  SYMMETRY X Y ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 40.0000 LAYER Metal4 ;
    ANTENNADIFFAREA 31.0800 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 199.600 134.250 201.600 134.550 ;
    END
  END OUT
  PIN VREFL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3600 LAYER Metal3 ;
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
        RECT 14.730 232.360 15.030 234.360 ;
    END
  END VREFH
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 60.330 232.360 60.630 234.360 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 64.110 232.360 64.410 234.360 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 75.450 232.360 75.750 234.360 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 79.230 232.360 79.530 234.360 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 90.150 232.360 90.450 234.360 ;
    END
  END TRIM4
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3600 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 129.210 232.360 129.510 234.360 ;
    END
  END IBIAS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3250 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 137.610 232.360 137.910 234.360 ;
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
        RECT 0.000 117.500 3.500 119.500 ;
        RECT 2.000 2.000 199.600 5.000 ;
        RECT 2.000 229.360 199.600 232.360 ;
        RECT 2.000 2.000 5.000 232.360 ;
        RECT 196.600 2.000 199.600 232.360 ;
      LAYER TopMetal1 ;
        RECT 2.400 2.400 199.200 4.600 ;
        RECT 2.400 229.760 199.200 231.960 ;
        RECT 2.400 2.400 4.600 231.960 ;
        RECT 197.000 2.400 199.200 231.960 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 127.500 7.500 129.500 ;
      LAYER Metal5 ;
        RECT 6.000 6.000 195.600 9.000 ;
        RECT 6.000 225.360 195.600 228.360 ;
        RECT 6.000 6.000 9.000 228.360 ;
        RECT 192.600 6.000 195.600 228.360 ;
      LAYER TopMetal1 ;
        RECT 6.400 6.400 195.200 8.600 ;
        RECT 6.400 225.760 195.200 227.960 ;
        RECT 6.400 6.400 8.600 227.960 ;
        RECT 193.000 6.400 195.200 227.960 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 2.000 199.600 232.360 ;
    LAYER Metal2 ;
      RECT 2.000 2.000 199.600 232.360 ;
    LAYER Metal3 ;
      RECT 2.000 2.000 199.600 232.360 ;
    LAYER Metal4 ;
      RECT 2.000 2.000 199.600 232.360 ;
    LAYER Metal5 ;
      RECT 2.000 2.000 199.600 232.360 ;
    LAYER TopMetal1 ;
      RECT 94.430 99.990 125.440 128.470 ;
      RECT 165.420 107.870 172.480 117.320 ;
  END
END feltap

END LIBRARY
