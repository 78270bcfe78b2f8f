VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssd_and2l_1
  CLASS CORE ;
  FOREIGN ssd_and2l_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 5.440 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.411000 ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.425 6.315 0.595 ;
    END
  END X
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.151500 ;
    PORT
      LAYER li1 ;
        RECT 1.985 3.745 2.155 4.075 ;
    END
  END CLK
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.088500 ;
    PORT
      LAYER li1 ;
        RECT 2.905 3.065 3.075 3.395 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.088500 ;
    PORT
      LAYER li1 ;
        RECT 3.365 3.745 3.535 4.075 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 7.360 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.265 7.550 4.135 ;
        RECT -0.190 3.245 0.000 3.265 ;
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
        RECT 0.000 3.245 2.970 3.265 ;
        RECT 1.460 0.635 2.970 1.975 ;
        RECT 4.240 0.635 5.745 1.995 ;
      LAYER li1 ;
        RECT 1.755 4.610 1.925 4.940 ;
        RECT 1.985 2.805 2.155 3.745 ;
        RECT 3.705 2.805 3.875 4.940 ;
        RECT 4.815 4.635 4.985 4.965 ;
        RECT 0.495 1.025 0.665 1.355 ;
        RECT 0.375 0.455 0.545 0.785 ;
        RECT 0.835 0.455 1.005 2.805 ;
        RECT 1.865 2.635 2.155 2.805 ;
        RECT 3.520 2.635 3.875 2.805 ;
        RECT 1.865 2.030 2.035 2.635 ;
        RECT 2.395 2.030 2.565 2.360 ;
        RECT 1.700 1.125 1.870 1.740 ;
        RECT 2.130 1.410 2.300 1.740 ;
        RECT 2.560 1.125 2.730 1.740 ;
        RECT 3.520 1.490 3.690 2.635 ;
        RECT 5.275 1.810 5.445 4.965 ;
        RECT 5.735 4.635 5.905 4.965 ;
        RECT 6.155 2.015 6.325 4.440 ;
        RECT 1.700 0.795 1.930 1.125 ;
        RECT 2.500 0.795 2.730 1.125 ;
        RECT 4.480 0.800 4.650 1.810 ;
        RECT 4.910 0.800 5.445 1.810 ;
        RECT 4.695 0.275 4.865 0.605 ;
        RECT 6.145 0.595 6.315 1.685 ;
        RECT 6.485 1.025 6.655 1.355 ;
        RECT 6.145 0.300 6.315 0.425 ;
        RECT 6.605 0.300 6.775 0.630 ;
      LAYER met1 ;
        RECT 1.725 4.630 1.955 5.200 ;
        RECT 4.785 2.960 5.015 4.945 ;
        RECT 5.705 2.960 5.935 4.945 ;
        RECT 2.410 2.310 4.635 2.340 ;
        RECT 2.335 2.200 4.635 2.310 ;
        RECT 2.335 2.080 2.625 2.200 ;
        RECT 4.495 1.715 4.635 2.200 ;
        RECT 6.110 1.940 6.370 2.260 ;
        RECT 0.465 1.045 0.820 1.710 ;
        RECT 2.070 1.645 2.360 1.690 ;
        RECT 3.460 1.645 3.750 1.690 ;
        RECT 2.070 1.505 3.750 1.645 ;
        RECT 2.070 1.460 2.360 1.505 ;
        RECT 3.460 1.460 3.750 1.505 ;
        RECT 4.420 1.670 4.710 1.715 ;
        RECT 6.085 1.670 6.375 1.715 ;
        RECT 4.420 1.530 6.375 1.670 ;
        RECT 4.420 1.485 4.710 1.530 ;
        RECT 6.085 1.485 6.375 1.530 ;
        RECT 1.700 0.845 1.990 1.075 ;
        RECT 0.315 0.690 0.605 0.735 ;
        RECT 1.775 0.690 1.915 0.845 ;
        RECT 0.315 0.550 1.915 0.690 ;
        RECT 3.535 0.590 3.675 1.460 ;
        RECT 6.425 1.260 6.715 1.305 ;
        RECT 4.710 1.120 6.715 1.260 ;
        RECT 4.710 0.635 4.850 1.120 ;
        RECT 6.425 1.075 6.715 1.120 ;
        RECT 4.635 0.590 4.925 0.635 ;
        RECT 0.315 0.505 0.605 0.550 ;
        RECT 3.535 0.450 4.925 0.590 ;
        RECT 4.635 0.405 4.925 0.450 ;
        RECT 6.575 0.240 6.805 0.610 ;
      LAYER met2 ;
        RECT 6.110 2.170 6.370 2.260 ;
        RECT 0.620 2.030 6.370 2.170 ;
        RECT 0.620 1.870 0.760 2.030 ;
        RECT 6.110 1.940 6.370 2.030 ;
        RECT 0.560 1.390 0.620 1.710 ;
        RECT 0.760 1.390 0.820 1.710 ;
  END
END ssd_and2l_1
END LIBRARY

