# written by ip/layout/feltap.py from the drawn macro; make lef copies it here, so do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO feltap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN feltap 0 0 ;
  SIZE 201.530 BY 234.000 ;
  SYMMETRY X Y ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 40.0000 LAYER Metal4 ;
    ANTENNADIFFAREA 31.0800 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 199.530 134.230 201.530 134.530 ;
    END
  END OUT
  PIN VREFL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3600 LAYER Metal3 ;
    PORT
      LAYER Metal3 ;
        RECT 14.850 0.000 15.150 2.000 ;
    END
  END VREFL
  PIN VREFH
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.850 232.000 15.150 234.000 ;
    END
  END VREFH
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 60.290 232.000 60.590 234.000 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 64.290 232.000 64.590 234.000 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 75.290 232.000 75.590 234.000 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 79.290 232.000 79.590 234.000 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 90.290 232.000 90.590 234.000 ;
    END
  END TRIM4
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3600 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 129.300 232.000 129.600 234.000 ;
    END
  END IBIAS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3250 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 137.750 232.000 138.050 234.000 ;
    END
  END PD
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 20.390 0.000 20.690 2.000 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 26.390 0.000 26.690 2.000 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 32.390 0.000 32.690 2.000 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 38.390 0.000 38.690 2.000 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 44.390 0.000 44.690 2.000 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2340 LAYER Metal2 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 50.390 0.000 50.690 2.000 ;
    END
  END D5
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 117.500 3.500 119.500 ;
        RECT 2.000 2.000 199.530 5.000 ;
        RECT 2.000 229.000 199.530 232.000 ;
        RECT 2.000 2.000 5.000 232.000 ;
        RECT 196.530 2.000 199.530 232.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 127.500 7.500 129.500 ;
      LAYER Metal5 ;
        RECT 6.000 6.000 195.530 9.000 ;
        RECT 6.000 225.000 195.530 228.000 ;
        RECT 6.000 6.000 9.000 228.000 ;
        RECT 192.530 6.000 195.530 228.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 2.000 199.530 232.000 ;
    LAYER Metal2 ;
      RECT 2.000 2.000 199.530 232.000 ;
    LAYER Metal3 ;
      RECT 2.000 2.000 199.530 232.000 ;
    LAYER Metal4 ;
      RECT 2.000 2.000 199.530 232.000 ;
    LAYER Metal5 ;
      RECT 2.000 2.000 199.530 232.000 ;
    LAYER TopMetal1 ;
      RECT 2.000 2.000 199.530 232.000 ;
  END
END feltap

END LIBRARY
