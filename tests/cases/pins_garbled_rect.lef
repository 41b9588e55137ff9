# Test input for tests/lef.test: the RECT of pin A has three coordinates.
VERSION 5.7 ;
MACRO garbled_rect
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.50 0.90 ;
    END
  END A
END garbled_rect
END LIBRARY
