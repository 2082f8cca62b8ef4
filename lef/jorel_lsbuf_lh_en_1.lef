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
        RECT 0.525 1.080 0.855 1.275 ;
        RECT 0.285 1.105 0.525 1.275 ;
        RECT 0.285 1.275 0.455 4.165 ;
        RECT 0.285 4.165 0.525 4.335 ;
        RECT 0.525 4.165 0.855 4.360 ;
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
        RECT 3.345 3.140 3.515 3.640 ;
        RECT 3.345 3.640 3.535 4.025 ;
        RECT 2.785 4.695 3.075 4.865 ;
        RECT 2.785 4.865 2.955 5.025 ;
      LAYER met1 ;
        RECT 3.285 3.795 3.575 4.085 ;
        RECT 3.345 4.085 3.515 4.695 ;
        RECT 2.845 4.635 3.135 4.695 ;
        RECT 2.845 4.695 3.135 4.925 ;
        RECT 3.135 4.695 3.515 4.865 ;
    END
  END X
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.695 0.085 0.865 0.610 ;
      RECT 1.795 0.085 1.965 0.610 ;
      RECT 3.195 0.085 3.365 0.610 ;
      RECT 1.115 0.300 1.285 2.300 ;
      RECT 2.725 0.300 2.895 0.795 ;
      RECT 2.255 0.625 2.725 0.795 ;
      RECT 1.725 0.845 2.055 1.015 ;
      RECT 2.395 0.965 2.765 1.135 ;
      RECT 2.935 0.965 3.435 1.135 ;
      RECT 2.595 1.135 2.765 1.905 ;
      RECT 2.935 1.135 3.105 3.735 ;
      RECT 2.255 1.305 2.425 2.250 ;
      RECT 0.695 1.515 0.865 2.185 ;
      RECT 1.285 1.735 2.085 1.905 ;
      RECT 3.275 2.110 3.445 2.805 ;
      RECT 1.985 2.250 2.425 2.420 ;
      RECT 1.985 2.420 2.155 3.475 ;
      RECT 0.625 2.635 1.645 2.805 ;
      RECT 1.645 2.635 1.815 3.330 ;
      RECT 2.325 2.635 2.765 2.805 ;
      RECT 3.445 2.635 4.140 2.805 ;
      RECT 2.325 2.805 2.495 3.960 ;
      RECT 0.625 3.020 0.795 3.350 ;
      RECT 0.795 3.180 1.265 3.350 ;
      RECT 1.095 3.350 1.265 5.140 ;
      RECT 1.265 3.735 2.155 3.905 ;
      RECT 2.785 3.735 3.105 3.905 ;
      RECT 2.785 3.905 2.955 4.195 ;
      RECT 1.615 4.165 1.785 4.195 ;
      RECT 1.475 4.195 1.805 4.365 ;
      RECT 2.785 4.195 3.495 4.365 ;
      RECT 2.325 4.545 2.495 5.355 ;
      RECT 3.245 4.545 3.415 5.355 ;
      RECT 0.625 4.830 0.795 5.355 ;
      RECT 1.565 4.830 1.735 5.355 ;
      RECT 0.000 5.355 4.140 5.525 ;
    LAYER met1 ;
      RECT 2.195 0.565 2.485 0.855 ;
      RECT 0.530 0.770 2.050 1.090 ;
      RECT 2.255 0.855 2.425 1.245 ;
      RECT 2.195 1.245 2.485 1.535 ;
      RECT 1.855 1.675 2.145 1.735 ;
      RECT 2.535 1.675 2.825 1.965 ;
      RECT 0.530 1.690 0.940 2.010 ;
      RECT 1.855 1.735 2.535 1.905 ;
      RECT 1.855 1.905 2.145 1.965 ;
      RECT 1.925 3.245 2.215 3.535 ;
      RECT 1.615 3.305 1.925 3.535 ;
      RECT 1.615 3.535 1.785 4.105 ;
      RECT 1.925 3.675 2.215 3.735 ;
      RECT 2.725 3.675 3.015 3.965 ;
      RECT 1.925 3.735 2.725 3.905 ;
      RECT 1.925 3.905 2.215 3.965 ;
      RECT 1.555 4.105 1.845 4.395 ;
  END
END jorel_lsbuf_lh_en_1

END LIBRARY
