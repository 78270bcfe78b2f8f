VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rdfrtp_1
  CLASS CORE ;
  FOREIGN rdfrtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.340 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN VPWRA
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 10.280 0.680 10.420 1.870 ;
    END
  END VPWRA
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.765 6.755 1.355 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.025 3.075 1.355 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 8.425 4.085 8.595 4.415 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.646800 ;
    PORT
      LAYER li1 ;
        RECT 7.045 3.600 7.215 4.300 ;
    END
  END Q
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 9.790 2.915 9.975 3.655 ;
    END
  END SAVE
  PIN RESTORE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 12.105 3.405 12.370 3.735 ;
    END
  END RESTORE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.340 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 13.340 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.340 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.745 13.530 4.135 ;
        RECT -0.190 1.305 0.000 2.745 ;
        RECT 13.340 1.305 13.530 2.745 ;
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
        RECT 0.000 1.305 7.455 2.745 ;
        RECT 8.725 0.635 11.220 1.475 ;
        RECT 12.490 1.305 13.340 2.745 ;
      LAYER li1 ;
        RECT 0.605 4.800 0.775 5.130 ;
        RECT 1.525 4.415 1.695 5.130 ;
        RECT 2.445 4.800 2.615 5.130 ;
        RECT 0.605 4.245 1.695 4.415 ;
        RECT 1.985 4.275 2.155 4.605 ;
        RECT 2.905 4.525 3.075 4.605 ;
        RECT 2.905 4.355 3.535 4.525 ;
        RECT 2.905 4.275 3.075 4.355 ;
        RECT 0.605 3.205 0.775 4.245 ;
        RECT 1.065 3.285 1.235 4.075 ;
        RECT 1.525 3.995 1.695 4.245 ;
        RECT 2.905 3.995 3.075 4.075 ;
        RECT 1.525 3.825 3.075 3.995 ;
        RECT 2.905 3.745 3.075 3.825 ;
        RECT 0.605 1.885 0.775 2.215 ;
        RECT 0.605 0.300 0.775 0.630 ;
        RECT 1.525 0.300 1.695 2.135 ;
        RECT 2.445 1.885 2.615 3.535 ;
        RECT 3.365 1.965 3.535 4.355 ;
        RECT 4.285 3.205 4.455 5.130 ;
        RECT 5.665 4.275 5.835 5.015 ;
        RECT 6.125 4.800 6.295 5.130 ;
        RECT 6.585 4.275 6.755 4.605 ;
        RECT 7.045 4.300 7.215 5.130 ;
        RECT 7.965 4.800 8.135 5.130 ;
        RECT 7.505 4.275 7.675 4.605 ;
        RECT 5.665 3.745 5.835 4.075 ;
        RECT 4.285 1.885 4.455 2.215 ;
        RECT 3.825 1.615 3.995 1.695 ;
        RECT 3.825 1.445 4.455 1.615 ;
        RECT 3.825 1.365 3.995 1.445 ;
        RECT 1.985 0.425 2.155 1.355 ;
        RECT 3.825 0.835 3.995 1.165 ;
        RECT 4.285 1.085 4.455 1.445 ;
        RECT 4.745 1.365 4.915 2.135 ;
        RECT 6.125 1.885 6.295 3.535 ;
        RECT 7.045 3.205 7.215 3.600 ;
        RECT 7.965 2.635 8.135 3.535 ;
        RECT 8.885 3.205 9.055 5.130 ;
        RECT 9.445 4.085 9.615 5.130 ;
        RECT 10.005 4.355 10.175 5.130 ;
        RECT 10.435 4.465 10.605 5.130 ;
        RECT 10.865 4.800 11.035 5.130 ;
        RECT 10.650 4.085 10.820 4.165 ;
        RECT 9.445 3.915 10.820 4.085 ;
        RECT 9.445 2.385 9.615 3.915 ;
        RECT 10.650 3.835 10.820 3.915 ;
        RECT 10.220 3.585 10.390 3.665 ;
        RECT 11.425 3.585 11.595 5.130 ;
        RECT 11.985 4.465 12.155 5.130 ;
        RECT 12.415 4.800 12.585 5.130 ;
        RECT 10.220 3.415 11.595 3.585 ;
        RECT 10.220 3.335 10.390 3.415 ;
        RECT 11.080 3.085 11.250 3.165 ;
        RECT 9.975 2.915 11.250 3.085 ;
        RECT 9.790 2.835 9.960 2.915 ;
        RECT 11.080 2.835 11.250 2.915 ;
        RECT 9.445 2.215 10.550 2.385 ;
        RECT 6.585 1.355 6.755 1.615 ;
        RECT 4.745 1.085 4.915 1.165 ;
        RECT 4.285 0.915 4.915 1.085 ;
        RECT 4.745 0.835 4.915 0.915 ;
        RECT 2.445 0.300 2.615 0.630 ;
        RECT 4.285 0.300 4.455 0.630 ;
        RECT 6.125 0.300 6.295 0.630 ;
        RECT 7.045 0.300 7.215 2.215 ;
        RECT 9.455 1.395 9.625 1.725 ;
        RECT 9.025 0.850 9.195 1.180 ;
        RECT 9.390 0.850 9.560 1.180 ;
        RECT 9.820 0.575 9.990 1.180 ;
        RECT 10.380 0.850 10.550 2.215 ;
        RECT 10.810 0.850 10.980 1.180 ;
        RECT 11.425 1.085 11.595 3.415 ;
        RECT 11.835 1.365 12.005 1.695 ;
        RECT 12.265 1.085 12.435 1.165 ;
        RECT 11.425 0.915 12.435 1.085 ;
        RECT 10.595 0.575 10.765 0.655 ;
        RECT 11.620 0.575 11.790 0.915 ;
        RECT 12.265 0.835 12.435 0.915 ;
        RECT 9.820 0.405 11.790 0.575 ;
        RECT 10.595 0.325 10.765 0.405 ;
        RECT 11.620 0.300 11.790 0.405 ;
        RECT 12.050 0.300 12.220 0.630 ;
        RECT 12.480 0.300 12.650 0.630 ;
      LAYER met1 ;
        RECT 0.575 4.820 0.805 5.200 ;
        RECT 1.450 4.800 1.770 5.060 ;
        RECT 2.415 4.820 2.645 5.200 ;
        RECT 5.590 4.800 5.910 5.060 ;
        RECT 6.095 4.820 6.325 5.200 ;
        RECT 7.935 4.820 8.165 5.200 ;
        RECT 10.790 4.800 11.110 5.060 ;
        RECT 12.385 4.820 12.615 5.200 ;
        RECT 10.405 4.620 10.635 4.695 ;
        RECT 11.955 4.620 12.185 4.695 ;
        RECT 1.910 4.310 2.230 4.570 ;
        RECT 4.210 4.310 4.530 4.570 ;
        RECT 6.510 4.310 6.830 4.570 ;
        RECT 7.430 4.310 7.750 4.570 ;
        RECT 9.930 4.310 10.250 4.570 ;
        RECT 10.405 4.480 12.185 4.620 ;
        RECT 10.405 4.405 10.635 4.480 ;
        RECT 11.955 4.405 12.185 4.480 ;
        RECT 3.290 3.780 3.610 4.040 ;
        RECT 5.590 3.780 5.910 4.040 ;
        RECT 0.990 3.240 1.310 3.500 ;
        RECT 8.810 3.240 9.130 3.500 ;
        RECT 0.530 1.920 0.850 2.180 ;
        RECT 1.450 1.920 1.770 2.180 ;
        RECT 3.290 1.920 3.610 2.180 ;
        RECT 4.255 1.905 4.485 2.195 ;
        RECT 4.670 1.920 4.990 2.180 ;
        RECT 6.970 1.920 7.290 2.180 ;
        RECT 9.425 1.970 9.655 2.015 ;
        RECT 10.320 1.970 10.610 2.015 ;
        RECT 3.750 1.400 4.070 1.660 ;
        RECT 3.750 0.870 4.070 1.130 ;
        RECT 4.300 0.640 4.440 1.905 ;
        RECT 9.425 1.830 12.635 1.970 ;
        RECT 6.510 1.400 6.830 1.660 ;
        RECT 9.425 1.415 9.655 1.830 ;
        RECT 10.320 1.785 10.610 1.830 ;
        RECT 11.850 1.675 11.990 1.830 ;
        RECT 11.805 1.385 12.035 1.675 ;
        RECT 6.970 0.870 7.290 1.130 ;
        RECT 10.190 1.115 10.510 1.130 ;
        RECT 8.965 0.885 11.040 1.115 ;
        RECT 10.190 0.870 10.510 0.885 ;
        RECT 0.575 0.240 0.805 0.610 ;
        RECT 1.910 0.380 2.230 0.640 ;
        RECT 2.415 0.240 2.645 0.610 ;
        RECT 4.210 0.380 4.530 0.640 ;
        RECT 12.495 0.615 12.635 1.830 ;
        RECT 6.095 0.240 6.325 0.610 ;
        RECT 12.020 0.240 12.250 0.610 ;
        RECT 12.420 0.385 12.710 0.615 ;
      LAYER met2 ;
        RECT 1.450 5.000 1.770 5.060 ;
        RECT 5.590 5.000 5.910 5.060 ;
        RECT 10.790 5.000 11.110 5.060 ;
        RECT 1.450 4.860 11.110 5.000 ;
        RECT 1.450 4.800 1.770 4.860 ;
        RECT 5.590 4.800 5.910 4.860 ;
        RECT 10.790 4.800 11.110 4.860 ;
        RECT 1.910 4.510 2.230 4.570 ;
        RECT 4.210 4.510 4.530 4.570 ;
        RECT 6.510 4.510 6.830 4.570 ;
        RECT 7.430 4.510 7.750 4.570 ;
        RECT 9.930 4.510 10.250 4.570 ;
        RECT 1.910 4.370 10.250 4.510 ;
        RECT 1.910 4.310 2.230 4.370 ;
        RECT 4.210 4.310 4.530 4.370 ;
        RECT 6.510 4.310 6.830 4.370 ;
        RECT 7.430 4.310 7.750 4.370 ;
        RECT 9.930 4.310 10.250 4.370 ;
        RECT 3.290 3.980 3.610 4.040 ;
        RECT 5.590 3.980 5.910 4.040 ;
        RECT 3.290 3.840 5.910 3.980 ;
        RECT 3.290 3.780 3.610 3.840 ;
        RECT 5.590 3.780 5.910 3.840 ;
        RECT 0.990 3.440 1.310 3.500 ;
        RECT 8.810 3.440 9.130 3.500 ;
        RECT 0.990 3.300 9.130 3.440 ;
        RECT 0.990 3.240 1.310 3.300 ;
        RECT 8.810 3.240 9.130 3.300 ;
        RECT 0.530 2.120 0.850 2.180 ;
        RECT 1.450 2.120 1.770 2.180 ;
        RECT 3.290 2.120 3.610 2.180 ;
        RECT 0.530 1.980 3.610 2.120 ;
        RECT 0.530 1.920 0.850 1.980 ;
        RECT 1.450 1.920 1.770 1.980 ;
        RECT 3.290 1.920 3.610 1.980 ;
        RECT 4.670 2.120 4.990 2.180 ;
        RECT 6.970 2.120 7.290 2.180 ;
        RECT 4.670 1.980 7.290 2.120 ;
        RECT 4.670 1.920 4.990 1.980 ;
        RECT 6.970 1.920 7.290 1.980 ;
        RECT 3.750 1.600 4.070 1.660 ;
        RECT 6.510 1.600 6.830 1.660 ;
        RECT 3.750 1.460 6.830 1.600 ;
        RECT 3.750 1.400 4.070 1.460 ;
        RECT 6.510 1.400 6.830 1.460 ;
        RECT 3.750 1.070 4.070 1.130 ;
        RECT 6.970 1.070 7.290 1.130 ;
        RECT 3.750 0.930 7.290 1.070 ;
        RECT 3.750 0.870 4.070 0.930 ;
        RECT 6.970 0.870 7.290 0.930 ;
        RECT 10.190 0.870 10.280 1.130 ;
        RECT 10.420 0.870 10.510 1.130 ;
        RECT 1.910 0.580 2.230 0.640 ;
        RECT 4.210 0.580 4.530 0.640 ;
        RECT 1.910 0.440 4.530 0.580 ;
        RECT 1.910 0.380 2.230 0.440 ;
        RECT 4.210 0.380 4.530 0.440 ;
  END
END rdfrtp_1
END LIBRARY

