# made-up abstract for the datasheet's tests, 100 by 50 um
VERSION 5.8 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO step_attenuator
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 100.000 BY 50.000 ;
  PIN rf_in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 10.000 0.000 18.000 1.000 ;
    END
  END rf_in
  PIN rf_out
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal2 ;
        RECT 80.000 49.000 90.000 50.000 ;
    END
  END rf_out
  PIN code_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 40.000 49.000 40.200 50.000 ;
    END
  END code_0
  PIN code_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 42.000 49.000 42.200 50.000 ;
    END
  END code_1
  PIN code_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.000 49.000 44.200 50.000 ;
    END
  END code_2
  PIN code_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.000 49.000 46.200 50.000 ;
    END
  END code_3
  PIN code_4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.000 49.000 48.200 50.000 ;
    END
  END code_4
  PIN enable
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.000 49.000 39.000 50.000 ;
    END
  END enable
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 50.000 49.000 51.000 50.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal2 ;
        RECT 20.000 0.000 24.000 1.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 70.000 0.000 74.000 1.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 100.000 50.000 ;
  END
END step_attenuator

END LIBRARY
