# Test input for tests/lef.test: one macro per limit of the pin rule.
# Cells are 0.96 um wide. The Via1 footprint read from the kit's tech LEF is
# 0.29 x 0.21 um, so a pin needs 0.71 um along x and 0.21 um in y.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO at_limit
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.50 0.81 1.71 ;
    END
  END A
END at_limit

MACRO short_x
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.50 0.80 1.80 ;
    END
  END A
END short_x

MACRO short_y
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.50 0.81 1.70 ;
    END
  END A
END short_y

MACRO outside
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.26 1.50 0.97 1.80 ;
    END
  END A
END outside

MACRO metal2_only
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.10 1.50 0.90 1.80 ;
    END
  END A
END metal2_only

MACRO shifted_origin
  CLASS CORE ;
  ORIGIN 0.48 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.40 1.50 0.31 1.80 ;
    END
  END A
END shifted_origin

MACRO widest_first
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.50 0.70 1.80 ;
        RECT 0.10 1.80 0.60 2.40 ;
    END
  END A
END widest_first

MACRO widest_last
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.80 0.60 2.40 ;
        RECT 0.10 1.50 0.70 1.80 ;
    END
  END A
END widest_last

MACRO supplies
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN PWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 3.60 0.20 3.70 ;
    END
  END PWR
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 0.10 0.20 0.20 ;
    END
  END GND
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 3.50 0.20 3.60 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 0.20 0.20 0.30 ;
    END
  END VSS
END supplies

MACRO unmarked_signals
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 1.50 0.50 1.80 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.10 2.00 0.50 2.30 ;
    END
  END CLK
END unmarked_signals

END LIBRARY
