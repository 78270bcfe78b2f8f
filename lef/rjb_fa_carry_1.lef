VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rjb_fa_carry_1
  CLASS CORE ;
  FOREIGN rjb_fa_carry_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.076500 ;
    PORT
      LAYER met2 ;
        RECT 3.380 0.680 3.520 1.870 ;
    END
  END V_REF
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.075 0.540 1.275 ;
    END
  END CLK
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.075 1.235 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.495 0.995 1.695 1.325 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.625 1.075 3.075 1.615 ;
    END
  END CI
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    ANTENNADIFFAREA 0.421400 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.785 0.805 2.385 ;
    END
  END CON
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.265050 ;
    PORT
      LAYER li1 ;
        RECT 1.465 3.485 1.695 3.995 ;
    END
  END CO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 4.135 ;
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
        RECT 1.350 4.195 1.680 4.365 ;
        RECT 1.855 3.995 2.025 4.715 ;
        RECT 2.415 4.590 2.585 4.715 ;
        RECT 2.845 4.590 3.015 4.920 ;
        RECT 1.695 3.610 2.025 3.995 ;
        RECT 0.205 1.520 0.375 2.805 ;
        RECT 0.575 2.635 0.745 3.320 ;
        RECT 1.855 2.720 2.025 3.320 ;
        RECT 2.415 3.105 2.585 3.435 ;
        RECT 2.505 2.720 2.675 2.800 ;
        RECT 1.855 2.550 2.675 2.720 ;
        RECT 2.845 2.635 3.015 3.435 ;
        RECT 1.855 2.385 2.025 2.550 ;
        RECT 0.805 2.215 2.025 2.385 ;
        RECT 2.285 2.470 2.675 2.550 ;
        RECT 1.945 1.785 2.115 1.865 ;
        RECT 0.635 1.520 0.805 1.785 ;
        RECT 1.235 1.615 2.115 1.785 ;
        RECT 1.945 1.535 2.115 1.615 ;
        RECT 0.370 1.275 0.540 1.325 ;
        RECT 0.770 1.075 1.065 1.245 ;
        RECT 0.370 0.995 0.540 1.075 ;
        RECT 0.205 0.410 0.375 0.745 ;
        RECT 0.635 0.410 0.805 0.745 ;
        RECT 1.065 0.415 1.235 0.905 ;
        RECT 1.495 0.410 1.665 0.745 ;
        RECT 2.285 0.415 2.455 2.470 ;
        RECT 3.340 1.625 3.510 3.485 ;
        RECT 2.715 0.415 2.885 0.905 ;
      LAYER met1 ;
        RECT 1.365 4.870 1.655 4.915 ;
        RECT 1.365 4.730 2.570 4.870 ;
        RECT 1.365 4.685 1.655 4.730 ;
        RECT 1.400 4.410 1.630 4.425 ;
        RECT 1.355 4.150 1.675 4.410 ;
        RECT 1.400 4.135 1.630 4.150 ;
        RECT 2.430 3.415 2.570 4.730 ;
        RECT 2.815 4.610 3.045 5.200 ;
        RECT 2.385 3.125 2.615 3.415 ;
        RECT 3.295 3.240 3.555 3.560 ;
        RECT 3.320 1.855 3.580 1.870 ;
        RECT 3.310 1.565 3.580 1.855 ;
        RECT 3.320 1.550 3.580 1.565 ;
        RECT 1.005 0.890 1.295 0.935 ;
        RECT 2.655 0.890 2.945 0.935 ;
        RECT 1.005 0.750 2.945 0.890 ;
        RECT 1.005 0.705 1.295 0.750 ;
        RECT 2.655 0.705 2.945 0.750 ;
        RECT 0.175 0.240 0.405 0.640 ;
        RECT 0.575 0.565 0.865 0.610 ;
        RECT 1.435 0.565 1.725 0.610 ;
        RECT 0.575 0.425 1.725 0.565 ;
        RECT 0.575 0.380 0.865 0.425 ;
        RECT 1.435 0.380 1.725 0.425 ;
      LAYER met2 ;
        RECT 1.355 4.150 1.675 4.410 ;
        RECT 1.445 3.470 1.585 4.150 ;
        RECT 3.295 3.470 3.555 3.560 ;
        RECT 1.445 3.330 3.555 3.470 ;
        RECT 3.295 3.240 3.555 3.330 ;
        RECT 3.320 1.550 3.380 1.870 ;
        RECT 3.520 1.550 3.580 1.870 ;
  END
END rjb_fa_carry_1
END LIBRARY

