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
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT 0.000 0.000 20.000 1.000 ;
        RECT 2.000 2.000 18.000 5.000 ;
    END
  END vss
  OBS
      LAYER met4 ;
        RECT 2.000 2.000 18.000 8.000 ;
      LAYER met5 ;
        RECT 2.000 5.000 18.000 8.000 ;
  END
END small
END LIBRARY
