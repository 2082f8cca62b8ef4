# jorel_lsbuf_lh_en_1: written by the JOREL retargeter
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jorel_lsbuf_lh_en_1
  CLASS CORE ;
  FOREIGN jorel_lsbuf_lh_en_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE jorel_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555 1.080 0.885 1.275 ;
        RECT 0.385 1.105 0.555 4.335 ;
        RECT 0.555 4.165 0.885 4.360 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.245 4.165 2.615 4.360 ;
    END
  END ISO
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.550 0.600 0.830 4.840 ;
    END
  END VDDL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 4.140 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.000 ;
        RECT 0.000 4.440 4.140 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.245 3.140 3.415 4.025 ;
        RECT 2.785 4.695 3.075 5.025 ;
      LAYER met1 ;
        RECT 3.185 3.795 3.475 4.085 ;
        RECT 3.245 4.085 3.415 4.635 ;
        RECT 2.845 4.635 3.135 4.925 ;
        RECT 3.135 4.635 3.415 4.865 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.725 0.085 0.895 0.610 ;
      RECT 1.825 0.085 1.995 0.610 ;
      RECT 3.245 0.085 3.415 0.610 ;
      RECT 1.145 0.300 1.315 1.185 ;
      RECT 2.785 0.300 2.955 0.795 ;
      RECT 1.745 0.845 2.075 1.015 ;
      RECT 2.445 0.965 2.785 1.135 ;
      RECT 3.165 0.965 3.755 1.135 ;
      RECT 2.445 1.135 2.615 1.355 ;
      RECT 3.585 1.135 3.755 4.195 ;
      RECT 1.145 1.185 1.315 2.300 ;
      RECT 1.315 1.185 2.445 1.355 ;
      RECT 2.785 1.305 2.955 2.090 ;
      RECT 0.725 1.515 0.895 2.185 ;
      RECT 2.325 2.090 2.495 2.420 ;
      RECT 2.495 2.090 2.955 2.260 ;
      RECT 3.245 2.110 3.415 2.805 ;
      RECT 1.985 2.250 2.325 2.420 ;
      RECT 1.985 2.420 2.155 3.825 ;
      RECT 0.725 2.635 1.645 2.805 ;
      RECT 1.645 2.635 1.815 3.330 ;
      RECT 2.325 2.635 2.495 3.960 ;
      RECT 2.495 2.635 3.245 2.805 ;
      RECT 0.725 3.020 0.895 3.350 ;
      RECT 0.895 3.180 1.355 3.350 ;
      RECT 1.185 3.350 1.355 5.140 ;
      RECT 1.355 3.735 1.555 3.905 ;
      RECT 2.785 3.735 2.955 4.195 ;
      RECT 1.725 3.825 2.155 3.995 ;
      RECT 1.725 3.995 1.895 4.195 ;
      RECT 1.565 4.195 1.895 4.365 ;
      RECT 2.785 4.195 3.755 4.365 ;
      RECT 2.325 4.545 2.495 5.355 ;
      RECT 3.245 4.545 3.415 5.355 ;
      RECT 0.725 4.830 0.895 5.355 ;
      RECT 1.645 4.830 1.815 5.355 ;
      RECT 0.000 5.355 4.140 5.525 ;
    LAYER met1 ;
      RECT 2.725 0.565 3.015 0.855 ;
      RECT 0.530 0.770 2.070 1.090 ;
      RECT 2.785 0.855 2.955 1.245 ;
      RECT 2.725 1.245 3.015 1.535 ;
      RECT 0.530 1.690 0.970 2.010 ;
      RECT 1.325 3.675 1.615 3.735 ;
      RECT 2.725 3.675 3.015 3.965 ;
      RECT 1.325 3.735 2.725 3.905 ;
      RECT 1.325 3.905 1.615 3.965 ;
  END
END jorel_lsbuf_lh_en_1

END LIBRARY
