# jorel_lsbuf_lh_cmls_1: written by the JOREL retargeter
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jorel_lsbuf_lh_cmls_1
  CLASS CORE ;
  FOREIGN jorel_lsbuf_lh_cmls_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE jorel_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.535 1.080 1.065 1.250 ;
        RECT 1.065 1.080 1.455 1.275 ;
        RECT 0.535 1.250 0.865 1.275 ;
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
        RECT 0.000 -0.240 3.680 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.000 ;
        RECT 0.000 4.440 3.680 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.895 0.415 3.065 0.575 ;
        RECT 2.895 0.575 3.145 0.745 ;
        RECT 2.895 1.505 3.065 1.630 ;
        RECT 2.895 1.630 3.075 2.300 ;
      LAYER met1 ;
        RECT 2.915 0.515 3.205 0.805 ;
        RECT 3.005 0.805 3.175 1.445 ;
        RECT 2.835 1.445 3.175 1.675 ;
        RECT 2.835 1.675 3.125 1.735 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.615 0.085 0.785 0.610 ;
      RECT 1.295 0.085 1.465 0.610 ;
      RECT 2.215 0.085 2.385 0.610 ;
      RECT 3.315 0.085 3.485 0.895 ;
      RECT 0.195 0.300 0.365 4.125 ;
      RECT 1.755 0.300 1.925 2.090 ;
      RECT 1.925 1.075 1.965 1.245 ;
      RECT 2.135 1.075 2.465 1.245 ;
      RECT 2.635 1.075 3.565 1.245 ;
      RECT 2.295 1.245 2.465 1.415 ;
      RECT 2.295 1.415 2.725 1.585 ;
      RECT 3.315 1.480 3.485 2.635 ;
      RECT 0.615 1.515 0.785 2.185 ;
      RECT 2.555 1.585 2.725 3.020 ;
      RECT 1.295 2.090 1.925 2.260 ;
      RECT 2.215 2.110 2.385 2.635 ;
      RECT 1.295 2.260 1.555 2.420 ;
      RECT 1.385 2.420 1.555 4.025 ;
      RECT 0.535 2.635 1.215 2.805 ;
      RECT 1.725 2.635 2.385 2.805 ;
      RECT 2.895 2.635 3.680 2.805 ;
      RECT 1.045 2.805 1.215 3.330 ;
      RECT 1.965 3.020 2.135 3.350 ;
      RECT 2.135 3.020 2.725 3.190 ;
      RECT 1.725 3.180 1.965 3.350 ;
      RECT 1.725 3.350 1.895 3.695 ;
      RECT 0.625 3.525 1.215 3.695 ;
      RECT 0.625 3.695 0.795 4.535 ;
      RECT 1.885 3.865 2.055 4.125 ;
      RECT 2.055 3.865 2.215 4.035 ;
      RECT 0.965 4.025 1.555 4.195 ;
      RECT 0.795 4.365 1.505 4.535 ;
      RECT 1.505 4.365 1.675 5.140 ;
      RECT 2.385 4.425 2.715 4.595 ;
      RECT 1.045 4.830 1.215 5.355 ;
      RECT 2.465 4.830 2.635 5.355 ;
      RECT 0.000 5.355 3.680 5.525 ;
    LAYER met1 ;
      RECT 1.735 1.015 2.025 1.075 ;
      RECT 2.575 1.015 2.865 1.305 ;
      RECT 1.735 1.075 2.575 1.245 ;
      RECT 1.735 1.245 2.025 1.305 ;
      RECT 0.530 1.690 0.860 2.010 ;
      RECT 0.985 3.465 1.275 3.525 ;
      RECT 1.665 3.465 1.955 3.755 ;
      RECT 0.985 3.525 1.665 3.695 ;
      RECT 0.985 3.695 1.275 3.755 ;
      RECT 0.135 3.895 0.425 3.955 ;
      RECT 1.825 3.895 2.115 4.185 ;
      RECT 0.135 3.955 1.825 4.125 ;
      RECT 0.135 4.125 0.425 4.185 ;
      RECT 0.530 4.350 2.710 4.670 ;
  END
END jorel_lsbuf_lh_cmls_1

END LIBRARY
