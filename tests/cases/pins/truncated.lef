# avd_pins_case cut off inside the PIN of VDD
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
        RECT 0.665 2.35 0.955 3.2 ;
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
