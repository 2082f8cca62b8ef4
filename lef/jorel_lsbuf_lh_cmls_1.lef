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
        RECT 0.385 1.105 0.555 4.535 ;
        RECT 1.760 4.165 2.155 4.360 ;
        RECT 1.815 4.360 1.985 4.655 ;
        RECT 0.385 4.535 0.765 4.705 ;
      LAYER met1 ;
        RECT 1.755 4.425 2.045 4.715 ;
        RECT 0.535 4.475 0.825 4.535 ;
        RECT 0.535 4.535 1.755 4.705 ;
        RECT 0.535 4.705 0.825 4.765 ;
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
        RECT 2.445 3.140 2.720 3.810 ;
        RECT 2.720 3.365 2.855 3.535 ;
        RECT 2.550 4.535 2.720 5.025 ;
      LAYER met1 ;
        RECT 2.625 3.305 2.915 3.365 ;
        RECT 2.625 3.365 2.955 3.595 ;
        RECT 2.785 3.595 2.955 4.475 ;
        RECT 2.490 4.475 2.955 4.705 ;
        RECT 2.490 4.705 2.780 4.765 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.725 0.085 0.895 0.610 ;
      RECT 1.825 0.085 1.995 0.610 ;
      RECT 3.245 0.085 3.415 0.610 ;
      RECT 1.145 0.300 1.315 1.185 ;
      RECT 2.775 0.300 2.945 0.795 ;
      RECT 1.745 0.845 2.075 1.015 ;
      RECT 2.435 0.965 2.770 1.135 ;
      RECT 3.165 0.965 3.755 1.135 ;
      RECT 2.435 1.135 2.605 1.355 ;
      RECT 3.585 1.135 3.755 4.195 ;
      RECT 1.145 1.185 1.315 2.300 ;
      RECT 1.315 1.185 2.435 1.355 ;
      RECT 2.775 1.305 2.945 2.090 ;
      RECT 0.725 1.515 0.895 2.185 ;
      RECT 2.310 2.090 2.480 2.420 ;
      RECT 2.480 2.090 2.945 2.260 ;
      RECT 3.245 2.110 3.415 2.805 ;
      RECT 1.485 2.250 2.310 2.420 ;
      RECT 1.485 2.420 1.655 3.825 ;
      RECT 0.725 2.635 1.315 2.805 ;
      RECT 1.825 2.635 3.245 2.805 ;
      RECT 0.935 2.805 1.105 3.330 ;
      RECT 3.030 2.805 3.200 3.960 ;
      RECT 1.870 3.020 2.040 3.905 ;
      RECT 1.015 3.825 1.185 4.195 ;
      RECT 1.185 3.825 1.655 3.995 ;
      RECT 2.415 3.985 2.585 4.195 ;
      RECT 1.385 4.165 1.555 5.140 ;
      RECT 0.855 4.195 1.185 4.365 ;
      RECT 2.415 4.195 3.755 4.365 ;
      RECT 2.970 4.545 3.140 5.355 ;
      RECT 0.935 4.830 1.105 5.355 ;
      RECT 1.840 4.830 2.010 5.355 ;
      RECT 0.000 5.355 4.140 5.525 ;
    LAYER met1 ;
      RECT 2.715 0.565 3.005 0.855 ;
      RECT 0.530 0.770 2.070 1.090 ;
      RECT 2.775 0.855 2.945 1.245 ;
      RECT 2.715 1.245 3.005 1.535 ;
      RECT 0.530 1.690 0.970 2.010 ;
      RECT 1.810 3.675 2.100 3.735 ;
      RECT 1.385 3.735 2.355 3.905 ;
      RECT 2.355 3.735 2.585 4.215 ;
      RECT 1.385 3.905 1.555 4.105 ;
      RECT 1.810 3.905 2.100 3.965 ;
      RECT 2.585 3.925 2.645 4.215 ;
      RECT 1.325 4.105 1.615 4.395 ;
  END
END jorel_lsbuf_lh_cmls_1

END LIBRARY
