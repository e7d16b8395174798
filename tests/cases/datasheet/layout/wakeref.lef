VERSION 5.7 ;
MACRO wakeref
  CLASS BLOCK ;
  FOREIGN wakeref ;
  ORIGIN 0.000 0.000 ;
  SIZE 300.000 BY 200.000 ;
  PIN VREF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 250.000 199.000 251.000 200.000 ;
    END
  END VREF
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 0.000 80.000 40.000 80.600 ;
    END
  END PD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 90.000 60.000 93.000 ;
    END
  END VDD
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 300.000 200.000 ;
  END
END wakeref
END LIBRARY
