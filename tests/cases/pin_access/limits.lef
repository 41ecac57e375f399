# Test case of tests/test_pin_access.py: pads that fit exactly and pads 5 nm too narrow, too short or off centre
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_limits
  CLASS CORE ;
  FOREIGN case_limits 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE clatchet_site ;
  PIN TALL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.405 ;
    END
  END TALL
  PIN FLAT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.155 0.865 1.365 ;
    END
  END FLAT
  PIN TALL_NARROW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.115 1.3 1.405 ;
    END
  END TALL_NARROW
  PIN TALL_SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 1.12 1.785 1.405 ;
    END
  END TALL_SHORT
  PIN FLAT_NARROW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.835 0.38 3.045 ;
    END
  END FLAT_NARROW
  PIN FLAT_SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.835 0.865 3.04 ;
    END
  END FLAT_SHORT
  PIN OFF_CENTRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.09 2.795 1.3 3.085 ;
    END
  END OFF_CENTRE
  PIN SPLIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.795 1.68 3.085 ;
        RECT 1.68 2.795 1.825 2.94 ;
        RECT 1.68 2.94 1.785 3.085 ;
    END
  END SPLIT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.91 1.92 5.17 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 1.92 0.13 ;
    END
  END VSS
END case_limits

END LIBRARY
