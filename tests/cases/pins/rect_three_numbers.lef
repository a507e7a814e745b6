# avd_pins_case with a RECT of three numbers in the PORT of A
VERSION 5.8 ;

MACRO avd_pins_case
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.7 1.5 1.105 1.86 ;
        RECT 0.7 1.5 0.92 2.6 ;
      LAYER Via1 ;
        RECT 0.715 2.4 0.905 2.59 ;
      LAYER Metal2 ;
        RECT 0.665 2.35 0.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.7 1.1 1.105 1.325 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.57 1.92 3.99 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.21 1.92 0.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.285 1.4 1.605 2.2 ;
      RECT 1.285 2.2 1.445 2.6 ;
    LAYER Via1 ;
      RECT 1.3 1.95 1.49 2.14 ;
    LAYER Metal2 ;
      RECT 1.25 1.9 1.54 2.8 ;
      RECT 1.34 2.8 1.54 3.3 ;
  END
END avd_pins_case

END LIBRARY
