# Core view that passes every check
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO loirx_rx
  CLASS BLOCK ;
  FOREIGN loirx_rx ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.000 BY 30.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 2.000 2.000 3.000 ;
    END
  END vdd
  PIN vddhv
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.000 2.000 5.000 ;
    END
  END vddhv
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.500 2.000 1.500 ;
    END
  END vss
  PIN inner
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 20.000 0.600 20.600 ;
    END
  END inner
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 39.400 20.000 40.000 20.600 ;
    END
  END out
  PIN shunt_on
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.000 0.000 5.600 0.600 ;
    END
  END shunt_on
  PIN series_on
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.000 0.000 7.600 0.600 ;
    END
  END series_on
  PIN reset_on
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.000 0.000 9.600 0.600 ;
    END
  END reset_on
  OBS
      LAYER met1 ;
        RECT 2.500 0.000 40.000 30.000 ;
        RECT 0.000 6.000 2.500 30.000 ;
      LAYER met2 ;
        RECT 2.500 0.000 40.000 30.000 ;
        RECT 0.000 6.000 2.500 30.000 ;
      LAYER met3 ;
        RECT 2.500 0.000 40.000 30.000 ;
        RECT 0.000 6.000 2.500 30.000 ;
      LAYER met4 ;
        RECT 2.500 0.000 40.000 30.000 ;
        RECT 0.000 6.000 2.500 30.000 ;
      LAYER met5 ;
        RECT 2.500 0.000 40.000 30.000 ;
        RECT 0.000 6.000 2.500 30.000 ;
  END
END loirx_rx
END LIBRARY
