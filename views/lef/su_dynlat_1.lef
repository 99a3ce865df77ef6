VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO su_dynlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN su_dynlat_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.58 1.62 1.57 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.67 0.94 0.93 1.61 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.77 0.5 3.03 3.1 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.25 0.5 0.41 2.46 ;
      RECT 0.25 2.46 0.41 3.1 ;
      RECT 0.41 2.46 0.93 2.66 ;
      RECT 0.76 0.22 0.92 0.76 ;
      RECT 0.76 2.84 0.92 3.56 ;
      RECT 0.93 1.79 1.09 2.66 ;
      RECT 1.8 0.5 1.96 3.1 ;
      RECT 1.96 1.36 2.52 1.52 ;
      RECT 2.31 0.22 2.47 1.1 ;
      RECT 2.31 2.16 2.47 3.56 ;
  END
END su_dynlat_1

END LIBRARY
