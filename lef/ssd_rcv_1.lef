VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssd_rcv_1
  CLASS CORE ;
  FOREIGN ssd_rcv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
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
    ANTENNAGATEAREA 0.331500 ;
    PORT
      LAYER li1 ;
        RECT 4.215 1.445 4.455 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.304950 ;
    PORT
      LAYER li1 ;
        RECT 0.145 3.200 0.375 4.930 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.865 5.250 4.135 ;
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
      LAYER li1 ;
        RECT 0.635 4.590 0.805 4.920 ;
        RECT 0.205 3.025 0.375 3.200 ;
        RECT 0.635 3.025 0.805 3.695 ;
        RECT 0.420 2.730 0.590 2.810 ;
        RECT 1.195 2.730 1.365 4.965 ;
        RECT 2.755 4.795 3.540 4.965 ;
        RECT 1.585 3.950 1.755 4.030 ;
        RECT 2.755 3.950 2.925 4.795 ;
        RECT 3.370 4.595 3.540 4.795 ;
        RECT 3.800 4.595 3.970 4.925 ;
        RECT 4.230 4.565 4.400 4.925 ;
        RECT 3.525 4.185 3.695 4.265 ;
        RECT 1.585 3.780 2.925 3.950 ;
        RECT 1.585 3.700 1.755 3.780 ;
        RECT 1.975 3.080 2.145 3.410 ;
        RECT 2.755 3.080 2.925 3.780 ;
        RECT 3.115 4.015 3.695 4.185 ;
        RECT 2.365 2.730 2.535 2.810 ;
        RECT 0.420 2.560 2.535 2.730 ;
        RECT 0.420 2.480 0.590 2.560 ;
        RECT 2.365 2.480 2.535 2.560 ;
        RECT 3.115 2.335 3.285 4.015 ;
        RECT 3.525 3.935 3.695 4.015 ;
        RECT 4.075 4.185 4.245 4.265 ;
        RECT 4.075 3.935 4.385 4.185 ;
        RECT 0.635 2.015 2.135 2.185 ;
        RECT 0.205 0.460 0.375 0.790 ;
        RECT 0.635 0.460 0.805 2.015 ;
        RECT 1.065 1.145 1.235 1.785 ;
        RECT 1.965 1.200 2.135 2.015 ;
        RECT 2.760 2.165 3.285 2.335 ;
        RECT 2.330 1.200 2.500 1.270 ;
        RECT 1.965 1.030 2.500 1.200 ;
        RECT 1.965 0.940 2.135 1.030 ;
        RECT 1.065 0.460 1.235 0.790 ;
        RECT 2.330 0.585 2.500 1.030 ;
        RECT 2.760 0.940 2.930 2.165 ;
        RECT 4.215 1.955 4.385 3.935 ;
        RECT 3.215 1.820 3.385 1.900 ;
        RECT 3.215 1.650 4.215 1.820 ;
        RECT 3.215 1.570 3.385 1.650 ;
        RECT 3.190 0.585 3.360 1.270 ;
        RECT 4.215 0.865 4.385 1.445 ;
        RECT 2.330 0.415 3.360 0.585 ;
        RECT 4.000 0.300 4.170 0.630 ;
        RECT 4.430 0.300 4.600 0.630 ;
      LAYER met1 ;
        RECT 0.605 4.655 0.835 5.200 ;
        RECT 3.770 4.655 4.000 5.200 ;
        RECT 1.135 4.470 1.425 4.515 ;
        RECT 4.200 4.470 4.430 4.795 ;
        RECT 1.135 4.330 4.430 4.470 ;
        RECT 1.135 4.285 1.425 4.330 ;
        RECT 0.605 3.215 0.835 3.505 ;
        RECT 0.650 2.960 0.790 3.215 ;
        RECT 1.945 2.960 2.175 3.390 ;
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
END ssd_rcv_1
END LIBRARY

