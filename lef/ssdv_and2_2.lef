VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssdv_and2_2
  CLASS CORE ;
  FOREIGN ssdv_and2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.382500 ;
    PORT
      LAYER met2 ;
        RECT 3.840 0.680 3.980 1.870 ;
    END
  END V_REF
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.300 1.075 2.615 1.305 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.705 2.890 2.035 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.075 3.310 1.305 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.397600 ;
    PORT
      LAYER li1 ;
        RECT 0.600 0.950 0.820 1.370 ;
    END
  END X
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
        RECT 0.195 4.635 0.365 4.965 ;
        RECT 0.625 3.785 0.795 4.965 ;
        RECT 1.055 4.635 1.225 4.965 ;
        RECT 1.065 4.015 1.235 4.345 ;
        RECT 1.485 3.785 1.655 4.965 ;
        RECT 1.915 4.635 2.085 4.965 ;
        RECT 0.195 3.615 1.655 3.785 ;
        RECT 0.195 1.640 0.365 3.615 ;
        RECT 1.485 2.990 1.655 3.320 ;
        RECT 0.625 2.550 1.690 2.720 ;
        RECT 0.625 1.370 0.795 2.550 ;
        RECT 1.520 2.390 1.690 2.550 ;
        RECT 1.055 1.640 1.225 2.310 ;
        RECT 1.365 1.245 1.535 1.325 ;
        RECT 1.915 1.245 2.085 3.320 ;
        RECT 2.345 2.990 2.515 4.965 ;
        RECT 2.260 2.550 3.310 2.720 ;
        RECT 2.260 2.390 2.430 2.550 ;
        RECT 2.300 1.305 2.470 1.325 ;
        RECT 3.140 1.305 3.310 2.550 ;
        RECT 3.800 1.625 3.970 3.485 ;
        RECT 1.365 1.075 2.085 1.245 ;
        RECT 1.365 0.995 1.535 1.075 ;
        RECT 0.195 0.300 0.365 0.630 ;
        RECT 0.625 0.300 0.795 0.950 ;
        RECT 1.915 0.745 2.085 1.075 ;
        RECT 2.300 0.995 2.470 1.075 ;
        RECT 3.140 0.995 3.310 1.075 ;
        RECT 1.055 0.300 1.225 0.630 ;
        RECT 1.915 0.415 2.315 0.745 ;
        RECT 3.295 0.415 3.465 0.745 ;
      LAYER met1 ;
        RECT 0.165 4.950 0.395 5.025 ;
        RECT 1.025 4.950 1.255 5.025 ;
        RECT 1.885 4.950 2.115 5.025 ;
        RECT 0.165 4.810 2.115 4.950 ;
        RECT 0.165 4.735 0.395 4.810 ;
        RECT 1.025 4.735 1.255 4.810 ;
        RECT 1.885 4.735 2.115 4.810 ;
        RECT 0.210 2.960 0.350 4.735 ;
        RECT 1.020 4.020 1.280 4.340 ;
        RECT 1.425 3.295 1.715 3.340 ;
        RECT 2.285 3.295 2.575 3.340 ;
        RECT 1.425 3.155 2.575 3.295 ;
        RECT 3.755 3.240 4.015 3.560 ;
        RECT 1.425 3.110 1.715 3.155 ;
        RECT 2.285 3.110 2.575 3.155 ;
        RECT 0.165 2.055 0.395 2.130 ;
        RECT 1.025 2.055 1.255 2.130 ;
        RECT 0.165 1.915 1.255 2.055 ;
        RECT 0.165 1.840 0.395 1.915 ;
        RECT 1.025 1.840 1.255 1.915 ;
        RECT 3.780 1.855 4.040 1.870 ;
        RECT 3.770 1.565 4.040 1.855 ;
        RECT 3.780 1.550 4.040 1.565 ;
        RECT 0.165 0.240 0.395 0.610 ;
        RECT 1.025 0.240 1.255 0.610 ;
        RECT 3.265 0.240 3.495 0.725 ;
      LAYER met2 ;
        RECT 1.020 4.020 1.280 4.340 ;
        RECT 1.080 3.470 1.220 4.020 ;
        RECT 3.755 3.470 4.015 3.560 ;
        RECT 1.080 3.330 4.015 3.470 ;
        RECT 3.755 3.240 4.015 3.330 ;
        RECT 3.780 1.550 3.840 1.870 ;
        RECT 3.980 1.550 4.040 1.870 ;
  END
END ssdv_and2_2
END LIBRARY

