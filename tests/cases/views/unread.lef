# -----------------------------------------------------------------------------
# unread.lef  a rectangle with three numbers
# -----------------------------------------------------------------------------

VERSION 5.7 ;
MACRO makneuron
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 10.000 ;
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 5.000 0.000 5.400 0.400 ;
    END
  END OUT
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 4.000 0.400 ;
    END
  END EN
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 9.600 6.000 10.000 6.400 ;
    END
  END IN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.000 10.000 0.400 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 9.600 10.000 10.000 ;
    END
  END VDD
  OBS
      LAYER met3 ;
        RECT 0.000 0.800 10.000 9.200 ;
      LAYER met4 ;
        RECT 0.800 0.800 9.200 9.200 ;
      LAYER met5 ;
        RECT 2.000 2.000 6.000 6.000 ;
  END
END makneuron
END LIBRARY
