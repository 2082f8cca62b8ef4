# jorel_lsbuf_lh_en_1: written by the JOREL retargeter
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO jorel_lsbuf_lh_en_1
  CLASS CORE ;
  FOREIGN jorel_lsbuf_lh_en_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE jorel_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.905 1.080 1.495 1.250 ;
        RECT 1.495 1.080 1.825 1.275 ;
        RECT 0.905 1.250 1.235 1.275 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.265 4.165 2.615 4.360 ;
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
        RECT 3.265 3.140 3.435 3.825 ;
        RECT 3.265 3.825 3.535 4.025 ;
        RECT 2.805 4.695 3.095 4.865 ;
        RECT 2.805 4.865 2.975 5.025 ;
      LAYER met1 ;
        RECT 3.205 3.795 3.495 4.085 ;
        RECT 3.265 4.085 3.435 4.635 ;
        RECT 2.865 4.635 3.155 4.925 ;
        RECT 3.155 4.635 3.435 4.865 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.985 0.085 1.155 0.610 ;
      RECT 1.665 0.085 1.835 0.610 ;
      RECT 2.585 0.085 2.755 0.610 ;
      RECT 0.565 0.300 0.735 2.130 ;
      RECT 2.125 0.300 2.295 1.275 ;
      RECT 2.505 0.965 2.835 1.135 ;
      RECT 2.505 1.135 2.675 1.615 ;
      RECT 1.325 1.445 2.505 1.615 ;
      RECT 0.985 1.515 1.155 2.185 ;
      RECT 1.325 1.615 1.495 3.180 ;
      RECT 2.125 1.785 2.295 2.090 ;
      RECT 1.665 2.090 2.295 2.260 ;
      RECT 2.585 2.110 2.755 2.635 ;
      RECT 0.405 2.130 0.735 2.300 ;
      RECT 1.665 2.260 2.175 2.420 ;
      RECT 0.405 2.300 0.575 3.855 ;
      RECT 2.005 2.420 2.175 3.825 ;
      RECT 0.745 2.635 1.155 2.805 ;
      RECT 1.665 2.635 1.835 3.330 ;
      RECT 2.345 2.635 3.680 2.805 ;
      RECT 2.345 2.805 2.515 3.960 ;
      RECT 0.745 3.020 0.915 3.180 ;
      RECT 0.745 3.180 1.495 3.350 ;
      RECT 1.205 3.350 1.375 4.025 ;
      RECT 2.785 3.735 2.955 4.365 ;
      RECT 1.745 3.825 2.175 3.995 ;
      RECT 0.405 3.855 0.865 4.025 ;
      RECT 0.865 3.855 1.035 4.195 ;
      RECT 1.745 3.995 1.915 4.195 ;
      RECT 0.165 4.195 0.495 4.365 ;
      RECT 0.865 4.195 1.205 4.365 ;
      RECT 1.585 4.195 1.915 4.365 ;
      RECT 2.955 4.195 3.515 4.365 ;
      RECT 1.205 4.535 1.375 5.140 ;
      RECT 2.345 4.545 2.515 5.355 ;
      RECT 3.265 4.545 3.435 5.355 ;
      RECT 0.245 4.830 0.415 5.355 ;
      RECT 1.665 4.830 1.835 5.355 ;
      RECT 0.000 5.355 3.680 5.525 ;
    LAYER met1 ;
      RECT 2.065 1.045 2.355 1.335 ;
      RECT 2.125 1.335 2.295 1.725 ;
      RECT 0.530 1.690 1.230 2.010 ;
      RECT 2.065 1.725 2.355 2.015 ;
      RECT 1.945 3.675 2.235 3.735 ;
      RECT 2.725 3.675 3.015 3.965 ;
      RECT 1.945 3.735 2.725 3.905 ;
      RECT 1.145 3.795 1.435 4.085 ;
      RECT 1.945 3.905 2.235 3.965 ;
      RECT 1.205 4.085 1.375 4.475 ;
      RECT 0.170 4.120 0.850 4.440 ;
      RECT 1.145 4.475 1.435 4.765 ;
  END
END jorel_lsbuf_lh_en_1

END LIBRARY
