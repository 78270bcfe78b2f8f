VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rjb_and2_1
  CLASS CORE ;
  FOREIGN rjb_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.076500 ;
    PORT
      LAYER met2 ;
        RECT 1.080 0.680 1.220 1.870 ;
    END
  END V_REF
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.265050 ;
    PORT
      LAYER li1 ;
        RECT 1.465 3.530 1.695 3.995 ;
    END
  END X
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.075 1.500 1.275 ;
    END
  END CLK
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 0.895 1.955 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 0.420 1.075 0.775 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.220 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 4.135 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.050 0.050 0.450 0.300 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.425 4.635 1.595 4.965 ;
        RECT 1.855 4.885 2.025 4.965 ;
        RECT 2.415 4.885 2.585 4.920 ;
        RECT 1.855 4.715 2.585 4.885 ;
        RECT 1.065 4.195 1.680 4.365 ;
        RECT 0.575 2.635 0.745 3.320 ;
        RECT 0.725 1.955 0.895 2.035 ;
        RECT 0.725 1.705 0.895 1.785 ;
        RECT 1.065 1.565 1.235 4.195 ;
        RECT 1.855 3.995 2.025 4.715 ;
        RECT 2.415 4.590 2.585 4.715 ;
        RECT 2.845 4.590 3.015 4.920 ;
        RECT 1.695 3.610 2.025 3.995 ;
        RECT 1.425 1.520 1.595 2.805 ;
        RECT 1.855 2.720 2.025 3.320 ;
        RECT 2.415 3.105 2.585 3.435 ;
        RECT 2.505 2.720 2.675 2.800 ;
        RECT 1.855 2.550 2.675 2.720 ;
        RECT 2.845 2.635 3.015 3.435 ;
        RECT 0.420 1.275 0.590 1.325 ;
        RECT 1.330 1.275 1.500 1.325 ;
        RECT 0.420 0.995 0.590 1.075 ;
        RECT 1.330 0.995 1.500 1.075 ;
        RECT 0.205 0.415 0.375 0.745 ;
        RECT 1.415 0.335 1.585 0.745 ;
        RECT 1.855 0.690 2.025 2.550 ;
        RECT 2.505 2.470 2.675 2.550 ;
      LAYER met1 ;
        RECT 1.365 4.870 1.655 4.915 ;
        RECT 1.365 4.730 2.570 4.870 ;
        RECT 1.365 4.685 1.655 4.730 ;
        RECT 2.430 3.415 2.570 4.730 ;
        RECT 2.815 4.610 3.045 5.200 ;
        RECT 2.385 3.125 2.615 3.415 ;
        RECT 1.020 1.490 1.280 1.810 ;
        RECT 1.795 0.845 2.085 0.890 ;
        RECT 0.220 0.775 2.085 0.845 ;
        RECT 0.145 0.705 2.085 0.775 ;
        RECT 0.145 0.545 0.435 0.705 ;
        RECT 1.795 0.660 2.085 0.705 ;
        RECT 1.385 0.240 1.615 0.565 ;
      LAYER met2 ;
        RECT 1.020 1.490 1.080 1.810 ;
        RECT 1.220 1.490 1.280 1.810 ;
  END
END rjb_and2_1
END LIBRARY

