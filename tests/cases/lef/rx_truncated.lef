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
