VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_ao21_1
  CLASS CORE ;
  FOREIGN dom_ao21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 2.675 1.445 3.075 1.615 ;
    END
  END X
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.745 0.775 4.075 ;
    END
  END CLK
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 3.065 1.235 3.395 ;
    END
  END A2
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.525 3.745 1.695 4.075 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.985 3.065 2.155 3.395 ;
    END
  END B1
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
        RECT 0.375 4.715 0.545 5.045 ;
        RECT 0.835 4.545 1.005 5.045 ;
        RECT 1.755 4.715 1.925 5.045 ;
        RECT 2.215 4.545 2.385 5.045 ;
        RECT 0.835 4.375 2.385 4.545 ;
        RECT 0.605 2.140 0.775 3.745 ;
        RECT 2.555 2.805 2.725 5.045 ;
        RECT 0.375 1.520 0.545 1.850 ;
        RECT 0.835 1.520 1.005 1.850 ;
        RECT 1.295 1.520 1.465 2.805 ;
        RECT 1.755 2.635 2.725 2.805 ;
        RECT 1.755 1.600 1.925 2.635 ;
        RECT 2.215 1.635 2.385 2.305 ;
        RECT 2.675 1.615 2.845 2.305 ;
        RECT 1.065 0.920 1.235 1.250 ;
        RECT 2.320 0.995 2.490 1.325 ;
        RECT 2.215 0.315 2.385 0.745 ;
        RECT 2.675 0.415 2.845 1.445 ;
      LAYER met1 ;
        RECT 0.345 4.735 0.575 5.200 ;
        RECT 1.695 4.950 1.985 4.995 ;
        RECT 2.495 4.950 2.785 4.995 ;
        RECT 1.695 4.810 2.785 4.950 ;
        RECT 1.695 4.765 1.985 4.810 ;
        RECT 2.495 4.765 2.785 4.810 ;
        RECT 0.345 1.540 0.575 2.480 ;
        RECT 2.185 1.995 2.415 2.480 ;
        RECT 0.775 1.755 1.065 1.800 ;
        RECT 1.695 1.755 1.985 1.800 ;
        RECT 0.775 1.615 2.070 1.755 ;
        RECT 0.775 1.570 1.065 1.615 ;
        RECT 1.695 1.570 2.070 1.615 ;
        RECT 1.930 1.230 2.070 1.570 ;
        RECT 2.260 1.230 2.550 1.275 ;
        RECT 1.005 0.970 1.295 1.200 ;
        RECT 1.930 1.090 2.550 1.230 ;
        RECT 2.260 1.045 2.550 1.090 ;
        RECT 1.080 0.820 1.220 0.970 ;
        RECT 2.615 0.820 2.905 0.865 ;
        RECT 1.080 0.680 2.905 0.820 ;
        RECT 2.615 0.635 2.905 0.680 ;
        RECT 2.155 0.240 2.445 0.515 ;
  END
END dom_ao21_1
END LIBRARY

