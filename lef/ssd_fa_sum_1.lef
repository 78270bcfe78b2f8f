VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssd_fa_sum_1
  CLASS CORE ;
  FOREIGN ssd_fa_sum_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229500 ;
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
        RECT 2.905 3.485 3.075 3.655 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 3.415 2.155 3.745 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 3.825 2.615 4.345 ;
    END
  END CI
  PIN CON
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.825 3.825 4.120 4.345 ;
    END
  END CON
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.485 0.775 3.995 ;
    END
  END CLK
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.404700 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.445 4.455 1.720 ;
    END
  END S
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
        RECT 0.305 4.515 0.475 5.185 ;
        RECT 0.735 4.515 0.905 5.185 ;
        RECT 0.605 3.995 0.775 4.345 ;
        RECT 0.605 2.300 0.775 3.485 ;
        RECT 1.295 2.725 1.465 5.185 ;
        RECT 2.445 4.515 2.615 5.185 ;
        RECT 2.875 4.515 3.045 5.185 ;
        RECT 3.305 4.515 3.475 5.185 ;
        RECT 3.735 4.515 3.905 5.185 ;
        RECT 4.165 4.935 4.335 5.185 ;
        RECT 4.165 4.765 4.685 4.935 ;
        RECT 4.165 4.515 4.335 4.765 ;
        RECT 2.905 2.765 3.075 3.485 ;
        RECT 1.295 2.555 2.725 2.725 ;
        RECT 2.215 2.300 2.385 2.380 ;
        RECT 0.605 2.130 2.385 2.300 ;
        RECT 2.215 2.050 2.385 2.130 ;
        RECT 0.420 1.615 0.775 1.785 ;
        RECT 0.420 1.115 0.590 1.615 ;
        RECT 0.205 0.455 0.375 0.785 ;
        RECT 0.635 0.585 0.805 0.785 ;
        RECT 1.760 0.585 1.930 1.810 ;
        RECT 2.125 0.585 2.295 1.810 ;
        RECT 2.555 0.800 2.725 2.555 ;
        RECT 4.515 2.130 4.685 4.765 ;
        RECT 5.335 4.635 5.505 4.965 ;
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
        RECT 0.275 4.755 0.505 5.200 ;
        RECT 0.675 5.015 0.965 5.060 ;
        RECT 2.385 5.015 2.675 5.060 ;
        RECT 3.245 5.015 3.535 5.060 ;
        RECT 0.675 4.875 3.535 5.015 ;
        RECT 0.675 4.830 0.965 4.875 ;
        RECT 2.385 4.830 2.675 4.875 ;
        RECT 3.245 4.830 3.535 4.875 ;
        RECT 5.305 4.950 5.535 5.025 ;
        RECT 6.165 4.950 6.395 5.025 ;
        RECT 5.305 4.810 6.395 4.950 ;
        RECT 5.305 4.735 5.535 4.810 ;
        RECT 6.165 4.735 6.395 4.810 ;
        RECT 2.815 4.690 3.105 4.735 ;
        RECT 3.675 4.690 3.965 4.735 ;
        RECT 2.815 4.550 3.965 4.690 ;
        RECT 2.815 4.505 3.105 4.550 ;
        RECT 3.675 4.505 3.965 4.550 ;
        RECT 5.350 2.960 5.490 4.735 ;
        RECT 0.220 0.785 0.360 2.480 ;
        RECT 2.495 2.285 2.785 2.330 ;
        RECT 4.455 2.285 4.745 2.330 ;
        RECT 5.125 2.285 5.415 2.330 ;
        RECT 6.790 2.285 7.080 2.330 ;
        RECT 2.495 2.145 7.080 2.285 ;
        RECT 2.495 2.100 2.785 2.145 ;
        RECT 4.455 2.100 4.745 2.145 ;
        RECT 5.125 2.100 5.415 2.145 ;
        RECT 6.790 2.100 7.080 2.145 ;
        RECT 0.560 1.540 0.820 1.860 ;
        RECT 6.135 1.540 6.395 1.860 ;
        RECT 0.175 0.495 0.405 0.785 ;
        RECT 7.035 0.240 7.265 0.610 ;
      LAYER met2 ;
        RECT 0.560 1.540 0.620 1.860 ;
        RECT 0.760 1.770 0.820 1.860 ;
        RECT 6.135 1.770 6.395 1.860 ;
        RECT 0.760 1.630 6.395 1.770 ;
        RECT 0.760 1.540 0.820 1.630 ;
        RECT 6.135 1.540 6.395 1.630 ;
  END
END ssd_fa_sum_1
END LIBRARY

