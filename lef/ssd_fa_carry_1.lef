VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssd_fa_carry_1
  CLASS CORE ;
  FOREIGN ssd_fa_carry_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.306000 ;
    PORT
      LAYER met2 ;
        RECT 0.620 0.680 0.760 1.870 ;
    END
  END V_REF
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 3.415 3.075 3.745 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 3.365 3.825 3.535 4.345 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 4.745 3.825 4.915 4.345 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 1.985 3.485 2.385 3.655 ;
    END
  END CLK
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 4.155 3.485 4.455 3.655 ;
    END
  END CON
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.404700 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.445 4.455 1.720 ;
    END
  END CO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 7.820 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.265 8.010 4.135 ;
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
      LAYER nwell ;
        RECT 1.460 0.635 3.455 1.995 ;
        RECT 4.725 0.635 6.235 1.995 ;
      LAYER li1 ;
        RECT 0.205 4.635 0.375 4.965 ;
        RECT 0.635 0.585 0.805 4.965 ;
        RECT 1.065 4.635 1.235 4.965 ;
        RECT 2.075 4.515 2.245 5.185 ;
        RECT 2.505 4.515 2.675 5.185 ;
        RECT 2.935 4.515 3.105 5.185 ;
        RECT 3.365 4.515 3.535 5.185 ;
        RECT 1.050 1.615 1.220 4.345 ;
        RECT 2.215 3.655 2.385 4.345 ;
        RECT 4.155 3.655 4.325 5.185 ;
        RECT 4.585 4.515 4.755 5.185 ;
        RECT 5.335 4.635 5.505 4.965 ;
        RECT 2.215 2.050 2.385 3.485 ;
        RECT 4.155 2.725 4.325 3.485 ;
        RECT 2.555 2.555 4.325 2.725 ;
        RECT 1.760 0.585 1.930 1.810 ;
        RECT 2.125 0.585 2.295 1.810 ;
        RECT 2.555 0.800 2.725 2.555 ;
        RECT 5.185 2.050 5.355 2.380 ;
        RECT 5.765 1.810 5.935 4.965 ;
        RECT 6.195 4.635 6.365 4.965 ;
        RECT 3.000 1.720 3.170 1.800 ;
        RECT 4.970 1.720 5.140 1.810 ;
        RECT 3.000 1.550 4.285 1.720 ;
        RECT 4.455 1.550 5.140 1.720 ;
        RECT 3.000 1.470 3.170 1.550 ;
        RECT 3.045 0.585 3.215 1.180 ;
        RECT 0.635 0.415 3.215 0.585 ;
        RECT 4.970 0.535 5.140 1.550 ;
        RECT 5.400 0.800 5.935 1.810 ;
        RECT 6.180 1.615 6.350 4.345 ;
        RECT 6.850 0.865 7.020 2.300 ;
        RECT 6.635 0.535 6.805 0.630 ;
        RECT 4.970 0.365 6.805 0.535 ;
        RECT 6.635 0.300 6.805 0.365 ;
        RECT 7.065 0.300 7.235 0.630 ;
      LAYER met1 ;
        RECT 0.175 4.950 0.405 5.025 ;
        RECT 1.035 4.950 1.265 5.025 ;
        RECT 0.175 4.810 1.265 4.950 ;
        RECT 0.175 4.735 0.405 4.810 ;
        RECT 1.035 4.735 1.265 4.810 ;
        RECT 2.045 4.755 2.275 5.200 ;
        RECT 2.445 5.015 2.735 5.060 ;
        RECT 3.305 5.015 3.595 5.060 ;
        RECT 2.445 4.875 3.595 5.015 ;
        RECT 2.445 4.830 2.735 4.875 ;
        RECT 3.305 4.830 3.595 4.875 ;
        RECT 5.305 4.950 5.535 5.025 ;
        RECT 6.165 4.950 6.395 5.025 ;
        RECT 5.305 4.810 6.395 4.950 ;
        RECT 5.305 4.735 5.535 4.810 ;
        RECT 6.165 4.735 6.395 4.810 ;
        RECT 0.220 2.960 0.360 4.735 ;
        RECT 2.875 4.690 3.165 4.735 ;
        RECT 4.525 4.690 4.815 4.735 ;
        RECT 2.875 4.550 4.815 4.690 ;
        RECT 2.875 4.505 3.165 4.550 ;
        RECT 4.525 4.505 4.815 4.550 ;
        RECT 5.350 2.960 5.490 4.735 ;
        RECT 2.495 2.285 2.785 2.330 ;
        RECT 5.125 2.285 5.415 2.330 ;
        RECT 6.790 2.285 7.080 2.330 ;
        RECT 2.495 2.145 7.080 2.285 ;
        RECT 2.495 2.100 2.785 2.145 ;
        RECT 5.125 2.100 5.415 2.145 ;
        RECT 6.790 2.100 7.080 2.145 ;
        RECT 1.005 1.540 1.265 1.860 ;
        RECT 6.135 1.540 6.395 1.860 ;
        RECT 7.035 0.240 7.265 0.610 ;
      LAYER met2 ;
        RECT 1.005 1.770 1.265 1.860 ;
        RECT 6.135 1.770 6.395 1.860 ;
        RECT 0.760 1.630 6.395 1.770 ;
        RECT 1.005 1.540 1.265 1.630 ;
        RECT 6.135 1.540 6.395 1.630 ;
  END
END ssd_fa_carry_1
END LIBRARY

