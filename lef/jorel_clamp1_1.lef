# jorel_clamp1_1: written by the JOREL retargeter
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jorel_clamp1_1
  CLASS CORE ;
  FOREIGN jorel_clamp1_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE jorel_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.935 1.105 1.265 1.275 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 1.105 0.425 1.275 ;
    END
  END ISO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 1.380 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.000 ;
        RECT 0.000 4.440 1.380 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 3.140 0.445 3.810 ;
        RECT 0.275 3.810 0.445 5.025 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.175 0.085 0.345 0.610 ;
      RECT 1.015 0.085 1.185 0.610 ;
      RECT 0.595 0.300 0.765 2.090 ;
      RECT 0.595 2.090 1.205 2.260 ;
      RECT 0.175 2.110 0.345 2.635 ;
      RECT 1.035 2.260 1.205 4.195 ;
      RECT 0.000 2.635 0.865 2.805 ;
      RECT 0.695 2.805 0.865 3.960 ;
      RECT 0.615 4.195 1.205 4.365 ;
      RECT 0.695 4.545 0.865 5.355 ;
      RECT 0.000 5.355 1.380 5.525 ;
  END
END jorel_clamp1_1

END LIBRARY
