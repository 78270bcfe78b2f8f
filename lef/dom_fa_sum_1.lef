VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_fa_sum_1
  CLASS CORE ;
  FOREIGN dom_fa_sum_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 1.110 1.355 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.370 1.105 1.695 1.915 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 3.415 2.050 3.655 ;
    END
  END CI
  PIN CON
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 0.520 4.015 0.775 4.345 ;
    END
  END CON
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 2.315 1.105 2.615 1.325 ;
    END
  END CLK
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 2.905 4.165 3.180 4.335 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 4.140 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 4.135 ;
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
        RECT 0.295 4.685 0.465 5.185 ;
        RECT 0.170 4.515 0.465 4.685 ;
        RECT 0.725 4.515 0.895 5.185 ;
        RECT 0.170 1.615 0.340 4.515 ;
        RECT 1.155 3.155 1.325 5.185 ;
        RECT 1.585 4.515 1.755 5.185 ;
        RECT 2.015 3.995 2.185 5.185 ;
        RECT 2.580 4.515 2.750 5.185 ;
        RECT 3.010 4.335 3.180 5.185 ;
        RECT 2.015 3.825 2.390 3.995 ;
        RECT 2.220 3.155 2.390 3.825 ;
        RECT 1.155 2.985 2.390 3.155 ;
        RECT 1.975 0.745 2.145 2.985 ;
        RECT 2.580 2.940 2.750 3.950 ;
        RECT 3.010 3.085 3.180 4.165 ;
        RECT 3.010 2.915 3.425 3.085 ;
        RECT 2.315 1.520 2.485 2.705 ;
        RECT 2.665 2.550 2.995 2.720 ;
        RECT 2.745 1.520 2.915 2.550 ;
        RECT 3.255 2.070 3.425 2.915 ;
        RECT 3.175 1.520 3.345 1.850 ;
        RECT 2.315 0.995 2.485 1.105 ;
        RECT 0.725 0.415 0.895 0.745 ;
        RECT 1.975 0.515 2.185 0.745 ;
        RECT 2.015 0.415 2.185 0.515 ;
        RECT 2.445 0.365 2.615 0.745 ;
      LAYER met1 ;
        RECT 0.665 5.015 0.955 5.060 ;
        RECT 1.525 5.015 1.815 5.060 ;
        RECT 0.665 4.875 1.815 5.015 ;
        RECT 0.665 4.830 0.955 4.875 ;
        RECT 1.525 4.830 1.815 4.875 ;
        RECT 2.550 4.755 2.780 5.200 ;
        RECT 2.550 3.105 2.780 3.395 ;
        RECT 2.595 2.960 2.735 3.105 ;
        RECT 2.285 2.475 2.515 2.480 ;
        RECT 0.140 1.770 0.370 1.845 ;
        RECT 3.190 1.840 3.330 2.480 ;
        RECT 2.685 1.770 2.975 1.810 ;
        RECT 0.140 1.630 2.975 1.770 ;
        RECT 0.140 1.555 0.370 1.630 ;
        RECT 2.685 1.580 2.975 1.630 ;
        RECT 0.185 0.670 0.325 1.555 ;
        RECT 3.145 1.550 3.375 1.840 ;
        RECT 0.665 0.670 0.955 0.715 ;
        RECT 0.185 0.530 0.955 0.670 ;
        RECT 0.665 0.485 0.955 0.530 ;
        RECT 2.415 0.240 2.645 0.595 ;
  END
END dom_fa_sum_1
END LIBRARY

