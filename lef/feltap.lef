# written by ip/layout/feltap.py from the drawn macro; make lef copies it here, so do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO feltap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN feltap 0 0 ;
  SIZE 189.530 BY 236.060 ;
  SYMMETRY X Y ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 40.0000 LAYER Metal4 ;
    ANTENNADIFFAREA 31.9200 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 187.530 136.290 189.530 136.590 ;
    END
  END OUT
  PIN VREFL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.8000 LAYER Metal3 ;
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
        RECT 14.850 234.060 15.150 236.060 ;
    END
  END VREFH
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 60.290 234.060 60.590 236.060 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 64.290 234.060 64.590 236.060 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 75.290 234.060 75.590 236.060 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 79.290 234.060 79.590 236.060 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1820 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 90.290 234.060 90.590 236.060 ;
    END
  END TRIM4
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3600 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 128.100 234.060 128.400 236.060 ;
    END
  END IBIAS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4500 LAYER Metal4 ;
    ANTENNADIFFAREA 0.6084 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 150.250 234.060 150.550 236.060 ;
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
        RECT 0.000 119.560 3.500 121.560 ;
        RECT 2.000 2.000 187.530 5.000 ;
        RECT 2.000 231.060 187.530 234.060 ;
        RECT 2.000 2.000 5.000 234.060 ;
        RECT 184.530 2.000 187.530 234.060 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 129.560 7.500 131.560 ;
      LAYER Metal5 ;
        RECT 6.000 6.000 183.530 9.000 ;
        RECT 6.000 227.060 183.530 230.060 ;
        RECT 6.000 6.000 9.000 230.060 ;
        RECT 180.530 6.000 183.530 230.060 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.000 2.000 187.530 234.060 ;
    LAYER Metal2 ;
      RECT 2.000 2.000 187.530 234.060 ;
    LAYER Metal3 ;
      RECT 2.000 2.000 187.530 234.060 ;
    LAYER Metal4 ;
      RECT 2.000 2.000 187.530 234.060 ;
    LAYER Metal5 ;
      RECT 2.000 2.000 187.530 234.060 ;
    LAYER TopMetal1 ;
      RECT 2.000 2.000 187.530 234.060 ;
  END
END feltap

END LIBRARY
