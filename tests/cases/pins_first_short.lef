# Test input for tests/lef.test: pin A is 0.60 um along x and fails, pin B is 0.80 um and passes.
VERSION 5.7 ;
MACRO two_pins
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.50 0.70 1.80 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.00 1.50 1.80 1.80 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 3.56 1.92 4.00 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.30 0.60 0.60 1.20 ;
  END
END two_pins
END LIBRARY
