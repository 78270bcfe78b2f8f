VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssd_rcv_4
  CLASS CORE ;
  FOREIGN ssd_rcv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.154500 ;
    PORT
      LAYER met2 ;
        RECT 1.080 0.680 1.220 1.870 ;
    END
  END V_REF
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.445 5.085 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.599200 ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.900 0.805 4.420 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.865 6.170 4.135 ;
        RECT 5.980 1.305 6.170 2.865 ;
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
        RECT 1.665 0.635 3.600 1.595 ;
        RECT 4.870 1.305 5.980 2.865 ;
      LAYER li1 ;
        RECT 0.205 4.590 0.375 4.920 ;
        RECT 0.635 4.420 0.805 4.920 ;
        RECT 1.065 4.590 1.235 4.920 ;
        RECT 0.985 3.930 1.315 4.100 ;
        RECT 0.205 2.635 0.375 3.695 ;
        RECT 0.635 3.025 0.805 3.900 ;
        RECT 1.065 2.635 1.235 3.695 ;
        RECT 1.495 3.025 1.665 4.920 ;
        RECT 1.925 4.590 2.095 4.920 ;
        RECT 2.945 4.595 3.895 4.965 ;
        RECT 4.155 4.595 4.325 4.925 ;
        RECT 4.585 4.595 4.755 4.925 ;
        RECT 5.015 4.595 5.185 4.925 ;
        RECT 1.925 2.635 2.095 3.695 ;
        RECT 2.435 2.335 2.605 4.405 ;
        RECT 2.945 2.730 3.115 4.595 ;
        RECT 3.940 4.035 4.110 4.405 ;
        RECT 4.720 4.115 5.085 4.285 ;
        RECT 3.725 3.080 3.895 3.410 ;
        RECT 4.505 3.080 4.675 3.410 ;
        RECT 4.115 2.730 4.285 2.810 ;
        RECT 2.945 2.560 4.285 2.730 ;
        RECT 4.115 2.480 4.285 2.560 ;
        RECT 0.635 2.015 2.135 2.185 ;
        RECT 2.435 2.165 2.930 2.335 ;
        RECT 0.205 0.460 0.375 0.790 ;
        RECT 0.635 0.460 0.805 2.015 ;
        RECT 1.065 1.145 1.235 1.785 ;
        RECT 1.965 1.200 2.135 2.015 ;
        RECT 2.330 1.200 2.500 1.270 ;
        RECT 1.965 1.030 2.500 1.200 ;
        RECT 1.965 0.940 2.135 1.030 ;
        RECT 1.065 0.460 1.235 0.790 ;
        RECT 2.330 0.585 2.500 1.030 ;
        RECT 2.760 0.940 2.930 2.165 ;
        RECT 4.915 1.955 5.085 4.115 ;
        RECT 3.215 1.820 3.385 1.900 ;
        RECT 3.215 1.650 4.285 1.820 ;
        RECT 3.215 1.570 3.385 1.650 ;
        RECT 4.215 1.445 4.285 1.650 ;
        RECT 3.190 0.585 3.360 1.270 ;
        RECT 4.215 0.865 4.385 1.445 ;
        RECT 2.330 0.415 3.360 0.585 ;
        RECT 4.000 0.300 4.170 0.630 ;
        RECT 4.430 0.300 4.600 0.630 ;
      LAYER met1 ;
        RECT 0.175 4.610 0.405 5.200 ;
        RECT 1.035 4.610 1.265 5.200 ;
        RECT 1.895 4.610 2.125 5.200 ;
        RECT 4.125 4.615 4.355 5.200 ;
        RECT 4.555 4.615 4.785 4.905 ;
        RECT 4.985 4.615 5.215 5.200 ;
        RECT 2.375 4.390 2.665 4.435 ;
        RECT 3.880 4.390 4.170 4.435 ;
        RECT 2.375 4.250 4.170 4.390 ;
        RECT 2.375 4.205 2.665 4.250 ;
        RECT 3.880 4.205 4.170 4.250 ;
        RECT 1.005 4.060 1.295 4.130 ;
        RECT 4.600 4.060 4.740 4.615 ;
        RECT 1.005 3.920 4.740 4.060 ;
        RECT 1.005 3.900 1.295 3.920 ;
        RECT 0.575 3.430 0.865 3.475 ;
        RECT 1.435 3.430 1.725 3.475 ;
        RECT 0.575 3.290 1.725 3.430 ;
        RECT 4.520 3.390 4.660 3.920 ;
        RECT 0.575 3.245 0.865 3.290 ;
        RECT 1.435 3.245 1.725 3.290 ;
        RECT 3.695 3.100 3.925 3.390 ;
        RECT 4.475 3.100 4.705 3.390 ;
        RECT 3.740 2.960 3.880 3.100 ;
        RECT 0.220 0.745 0.360 2.480 ;
        RECT 1.020 1.540 1.280 1.860 ;
        RECT 2.730 0.970 2.960 1.260 ;
        RECT 0.175 0.670 0.405 0.745 ;
        RECT 1.035 0.670 1.265 0.745 ;
        RECT 0.175 0.530 1.265 0.670 ;
        RECT 0.175 0.455 0.405 0.530 ;
        RECT 1.035 0.455 1.265 0.530 ;
        RECT 2.775 0.570 2.915 0.970 ;
        RECT 3.940 0.570 4.230 0.615 ;
        RECT 2.775 0.430 4.230 0.570 ;
        RECT 3.940 0.385 4.230 0.430 ;
        RECT 4.400 0.240 4.630 0.595 ;
      LAYER met2 ;
        RECT 1.020 1.540 1.080 1.860 ;
        RECT 1.220 1.540 1.280 1.860 ;
  END
END ssd_rcv_4
END LIBRARY

