VERSION 5.7 ;
MACRO small
  CLASS BLOCK ;
  SIZE 20.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.000 1.000 5.200 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.500 2.000 20.000 3.000 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 3.000 9.000 17.000 10.000 ;
    END
  END vdd
  OBS
      LAYER met5 ;
        RECT 2.000 2.000 18.000 8.000 ;
  END
END small
END LIBRARY
