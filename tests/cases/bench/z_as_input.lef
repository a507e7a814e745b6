# avd_bench_case.lef from avdyn layout with the direction of Z changed to INPUT
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO avd_bench_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN avd_bench_case 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 1.53 0.63 1.83 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1.53 1.11 1.83 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4216 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.6 0.34 1.2 ;
        RECT 0.18 1.04 1.45 1.2 ;
        RECT 0.18 2.01 0.34 3.23 ;
        RECT 0.18 2.01 0.56 2.18 ;
        RECT 0.18 2.01 1.45 2.17 ;
        RECT 1.29 1.04 1.45 2.17 ;
    END
  END Y
  PIN Z
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4216 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 0.6 1.36 0.86 ;
        RECT 1.2 0.7 1.79 0.86 ;
        RECT 1.2 2.63 1.36 3.23 ;
        RECT 1.2 2.63 1.52 3.02 ;
        RECT 1.2 2.63 1.79 2.79 ;
        RECT 1.63 0.7 1.79 2.79 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.69 2.63 0.85 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.69 -0.22 0.85 0.86 ;
    END
  END VSS
END avd_bench_case

END LIBRARY
