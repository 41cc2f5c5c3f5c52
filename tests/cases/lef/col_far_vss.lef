# Column view whose vss pin lies at the far end
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO loirx_col
  CLASS BLOCK ;
  FOREIGN loirx_col ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.000 BY 170.000 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.300 168.000 1.500 170.000 ;
    END
  END vss
  PIN vddhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 2.100 0.000 2.900 2.000 ;
    END
  END vddhv
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 3.700 0.000 4.900 2.000 ;
    END
  END vdd
  PIN shunt_on
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 5.500 0.000 6.100 0.600 ;
    END
  END shunt_on
  PIN series_on
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 6.400 0.000 7.000 0.600 ;
    END
  END series_on
  PIN reset_on
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 7.300 0.000 7.900 0.600 ;
    END
  END reset_on
  PIN row_sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 8.200 0.000 8.800 0.600 ;
    END
  END row_sel0
  PIN row_sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 9.100 0.000 9.700 0.600 ;
    END
  END row_sel1
  PIN row_sel2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 10.000 0.000 10.600 0.600 ;
    END
  END row_sel2
  PIN row_sel3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 10.900 0.000 11.500 0.600 ;
    END
  END row_sel3
  PIN row_sel4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 11.800 0.000 12.400 0.600 ;
    END
  END row_sel4
  PIN row_sel5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 12.700 0.000 13.300 0.600 ;
    END
  END row_sel5
  PIN row_sel6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.600 0.000 14.200 0.600 ;
    END
  END row_sel6
  PIN row_sel7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 14.500 0.000 15.100 0.600 ;
    END
  END row_sel7
  PIN inner0
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 157.000 0.600 157.600 ;
    END
  END inner0
  PIN inner1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 137.000 0.600 137.600 ;
    END
  END inner1
  PIN inner2
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 117.000 0.600 117.600 ;
    END
  END inner2
  PIN inner3
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 97.000 0.600 97.600 ;
    END
  END inner3
  PIN inner4
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 77.000 0.600 77.600 ;
    END
  END inner4
  PIN inner5
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 57.000 0.600 57.600 ;
    END
  END inner5
  PIN inner6
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 37.000 0.600 37.600 ;
    END
  END inner6
  PIN inner7
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 17.000 0.600 17.600 ;
    END
  END inner7
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 39.400 1.000 40.000 1.600 ;
    END
  END out
  OBS
      LAYER met1 ;
        RECT 1.000 3.000 40.000 170.000 ;
        RECT 31.000 0.000 40.000 3.000 ;
      LAYER met2 ;
        RECT 1.000 3.000 40.000 170.000 ;
        RECT 31.000 0.000 40.000 3.000 ;
      LAYER met3 ;
        RECT 1.000 3.000 40.000 170.000 ;
        RECT 31.000 0.000 40.000 3.000 ;
      LAYER met4 ;
        RECT 1.000 3.000 40.000 170.000 ;
        RECT 31.000 0.000 40.000 3.000 ;
      LAYER met5 ;
        RECT 1.000 3.000 40.000 170.000 ;
        RECT 31.000 0.000 40.000 3.000 ;
  END
END loirx_col
END LIBRARY
