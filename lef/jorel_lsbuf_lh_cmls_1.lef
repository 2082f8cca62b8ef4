# jorel_lsbuf_lh_cmls_1: written by the JOREL retargeter
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jorel_lsbuf_lh_cmls_1
  CLASS CORE ;
  FOREIGN jorel_lsbuf_lh_cmls_1 ;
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
        RECT 0.385 1.105 0.555 4.165 ;
        RECT 0.385 4.165 0.895 4.335 ;
        RECT 0.895 4.165 1.235 4.360 ;
    END
  END A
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
        RECT 2.575 3.140 2.745 4.695 ;
        RECT 2.445 4.695 2.745 5.025 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.725 0.085 0.895 0.610 ;
      RECT 1.825 0.085 1.995 0.610 ;
      RECT 3.245 0.085 3.415 0.610 ;
      RECT 1.145 0.300 1.315 2.300 ;
      RECT 2.785 0.300 2.955 0.795 ;
      RECT 1.745 0.845 2.075 1.015 ;
      RECT 2.275 0.965 2.785 1.135 ;
      RECT 3.165 0.965 3.495 1.305 ;
      RECT 1.315 1.295 1.385 1.465 ;
      RECT 1.555 1.305 3.755 1.475 ;
      RECT 1.555 1.475 1.725 3.180 ;
      RECT 3.585 1.475 3.755 4.195 ;
      RECT 0.725 1.515 0.895 2.185 ;
      RECT 2.785 1.645 2.955 2.260 ;
      RECT 2.325 2.090 2.495 2.420 ;
      RECT 2.495 2.090 2.785 2.260 ;
      RECT 3.245 2.110 3.415 2.805 ;
      RECT 2.235 2.250 2.325 2.420 ;
      RECT 2.235 2.420 2.405 4.195 ;
      RECT 0.725 2.635 1.385 2.805 ;
      RECT 1.895 2.635 2.065 3.330 ;
      RECT 2.575 2.635 3.245 2.805 ;
      RECT 2.995 2.805 3.165 3.960 ;
      RECT 0.975 3.020 1.145 3.180 ;
      RECT 0.975 3.180 1.725 3.350 ;
      RECT 1.435 3.350 1.605 5.140 ;
      RECT 1.815 4.195 2.405 4.365 ;
      RECT 2.915 4.195 3.755 4.365 ;
      RECT 2.995 4.545 3.165 5.355 ;
      RECT 0.975 4.830 1.145 5.355 ;
      RECT 1.895 4.830 2.065 5.355 ;
      RECT 0.000 5.355 4.140 5.525 ;
    LAYER met1 ;
      RECT 2.725 0.565 3.015 0.855 ;
      RECT 0.530 0.770 2.070 1.090 ;
      RECT 2.785 0.855 2.955 1.585 ;
      RECT 2.215 0.905 2.505 1.195 ;
      RECT 2.215 1.195 2.445 1.465 ;
      RECT 1.155 1.235 1.445 1.295 ;
      RECT 1.155 1.295 1.445 1.525 ;
      RECT 1.445 1.295 2.215 1.465 ;
      RECT 2.725 1.585 3.015 1.875 ;
      RECT 0.530 1.690 0.970 2.010 ;
  END
END jorel_lsbuf_lh_cmls_1

END LIBRARY
