VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_sehlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_sehlat_1 0 0 ;
  SIZE 10.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2444 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.71 1 1.97 ;
        RECT 0.74 1.97 1 2.97 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5772 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 0.89 2.05 2.29 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7332 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.57 0.55 7.83 2.29 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.84 0.41 1.28 ;
      RECT 0.25 1.28 0.99 1.44 ;
      RECT 0.25 1.44 0.41 2.34 ;
      RECT 0.74 0.22 1 0.71 ;
      RECT 0.74 3.15 1 3.56 ;
      RECT 0.99 1.23 1.15 1.49 ;
      RECT 1.28 2.47 4.63 2.63 ;
      RECT 1.33 0.84 1.49 2.47 ;
      RECT 1.79 0.22 2.05 0.71 ;
      RECT 1.79 3.15 2.05 3.56 ;
      RECT 2.33 2.13 2.59 2.29 ;
      RECT 2.38 0.84 2.54 2.13 ;
      RECT 2.54 1.76 2.73 1.92 ;
      RECT 2.84 0.22 3.1 0.71 ;
      RECT 3.4 0.5 3.56 2.47 ;
      RECT 3.56 0.55 4.63 0.71 ;
      RECT 3.86 0.89 5.61 1.05 ;
      RECT 3.86 2.81 8.61 2.97 ;
      RECT 5.27 1.71 5.43 2.81 ;
      RECT 5.61 0.89 5.77 1.28 ;
      RECT 5.61 1.28 6.15 1.44 ;
      RECT 5.61 1.44 5.77 2.47 ;
      RECT 5.61 2.47 8.13 2.63 ;
      RECT 5.9 0.22 6.16 0.71 ;
      RECT 5.9 3.15 6.16 3.56 ;
      RECT 6.15 1.23 6.31 1.49 ;
      RECT 6.44 2.13 6.7 2.29 ;
      RECT 6.49 0.84 6.65 1.28 ;
      RECT 6.49 1.28 7.23 1.44 ;
      RECT 6.49 1.44 6.65 2.13 ;
      RECT 6.98 0.22 7.24 0.71 ;
      RECT 6.98 3.15 7.24 3.56 ;
      RECT 7.23 1.23 7.39 1.49 ;
      RECT 7.83 0.55 9.26 0.71 ;
      RECT 8.08 0.91 8.34 1.07 ;
      RECT 8.13 1.07 8.29 1.28 ;
      RECT 8.13 1.28 8.95 1.44 ;
      RECT 8.13 1.44 8.29 2.63 ;
      RECT 8.47 1.71 8.63 1.97 ;
      RECT 8.61 1.97 8.77 2.97 ;
      RECT 8.63 1.76 8.77 1.97 ;
      RECT 8.95 1.23 9.11 1.49 ;
      RECT 9.26 0.49 9.42 0.75 ;
      RECT 9.55 2.13 9.81 2.29 ;
      RECT 9.6 0.22 9.76 2.13 ;
      RECT 9.94 0.91 10.2 1.07 ;
      RECT 9.99 1.07 10.15 3.56 ;
  END
END su_sehlat_1

END LIBRARY
