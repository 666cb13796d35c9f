# written by ip/layout/feltap.py from the drawn macro; make lef copies it here, so do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO feltap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN feltap 0 0 ;
  SIZE 197.330 BY 263.360 ;
  SYMMETRY X Y ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 40.0000 LAYER Metal4 ;
    ANTENNADIFFAREA 31.0800 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 195.330 130.730 197.330 131.030 ;
    END
  END OUT
  PIN VREFL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6800 LAYER Metal3 ;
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
        RECT 14.850 261.360 15.150 263.360 ;
    END
  END VREFH
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 60.290 261.360 60.590 263.360 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 64.290 261.360 64.590 263.360 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 75.290 261.360 75.590 263.360 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 79.290 261.360 79.590 263.360 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 90.290 261.360 90.590 263.360 ;
    END
  END TRIM4
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3600 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 125.100 261.360 125.400 263.360 ;
    END
  END IBIAS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3250 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 133.550 261.360 133.850 263.360 ;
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
        RECT 0.000 114.000 3.500 116.000 ;
        RECT 2.000 2.000 195.330 5.000 ;
        RECT 2.000 258.360 195.330 261.360 ;
        RECT 2.000 2.000 5.000 261.360 ;
        RECT 192.330 2.000 195.330 261.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 124.000 7.500 126.000 ;
      LAYER Metal5 ;
        RECT 6.000 6.000 191.330 9.000 ;
        RECT 6.000 254.360 191.330 257.360 ;
        RECT 6.000 6.000 9.000 257.360 ;
        RECT 188.330 6.000 191.330 257.360 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 2.000 195.330 261.360 ;
    LAYER Metal2 ;
      RECT 2.000 2.000 195.330 261.360 ;
    LAYER Metal3 ;
      RECT 2.000 2.000 195.330 261.360 ;
    LAYER Metal4 ;
      RECT 2.000 2.000 195.330 261.360 ;
    LAYER Metal5 ;
      RECT 2.000 2.000 195.330 261.360 ;
    LAYER TopMetal1 ;
      RECT 2.000 2.000 195.330 261.360 ;
  END
END feltap

END LIBRARY
