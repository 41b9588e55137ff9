# Test input for tests/lef.test: pin B has no PORT.
VERSION 5.7 ;
MACRO no_port
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.50 0.90 1.80 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END B
END no_port
END LIBRARY
