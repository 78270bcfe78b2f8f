VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssdv_fa_sum_1
  CLASS CORE ;
  FOREIGN ssdv_fa_sum_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229500 ;
    PORT
      LAYER met2 ;
        RECT 3.840 0.680 3.980 1.870 ;
    END
  END V_REF
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.785 2.765 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 3.075 1.095 3.535 1.425 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 0.845 1.075 1.235 1.275 ;
    END
  END CI
  PIN CON
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.995 2.385 1.615 ;
    END
  END CON
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.075 0.455 1.275 ;
    END
  END CLK
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.404700 ;
    PORT
      LAYER li1 ;
        RECT 1.065 3.615 1.500 3.995 ;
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
        RECT 1.330 3.995 1.500 4.920 ;
        RECT 1.760 4.590 1.930 4.920 ;
        RECT 2.320 4.635 2.490 4.965 ;
        RECT 2.750 4.635 2.920 4.965 ;
        RECT 0.555 3.785 0.725 3.865 ;
        RECT 0.555 3.615 1.065 3.785 ;
        RECT 1.760 3.675 1.930 3.780 ;
        RECT 3.180 3.675 3.350 4.965 ;
        RECT 3.610 4.635 3.780 4.965 ;
        RECT 3.600 4.365 3.770 4.445 ;
        RECT 3.600 4.115 3.955 4.365 ;
        RECT 0.555 3.535 0.725 3.615 ;
        RECT 0.340 3.035 0.510 3.320 ;
        RECT 0.200 2.865 0.510 3.035 ;
        RECT 0.200 1.470 0.370 2.865 ;
        RECT 0.770 2.635 0.940 3.320 ;
        RECT 1.330 3.110 1.500 3.615 ;
        RECT 1.760 3.505 3.350 3.675 ;
        RECT 1.760 3.110 1.930 3.505 ;
        RECT 1.670 2.635 1.840 2.800 ;
        RECT 0.630 2.465 1.840 2.635 ;
        RECT 0.630 2.085 0.800 2.465 ;
        RECT 3.785 2.135 3.955 4.115 ;
        RECT 0.630 1.915 1.740 2.085 ;
        RECT 0.630 1.470 0.800 1.915 ;
        RECT 1.065 1.275 1.235 1.735 ;
        RECT 0.455 1.075 0.620 1.245 ;
        RECT 0.280 0.335 0.450 0.745 ;
        RECT 0.710 0.410 0.880 0.745 ;
        RECT 1.570 0.410 1.740 1.915 ;
        RECT 3.505 1.885 3.675 1.965 ;
        RECT 2.595 1.560 2.765 1.785 ;
        RECT 3.415 1.715 3.675 1.885 ;
        RECT 3.505 1.635 3.675 1.715 ;
        RECT 2.000 0.410 2.170 0.745 ;
        RECT 2.430 0.410 2.600 0.745 ;
        RECT 2.860 0.415 3.030 0.905 ;
        RECT 3.290 0.410 3.460 0.745 ;
        RECT 3.720 0.410 3.890 0.745 ;
      LAYER met1 ;
        RECT 1.730 4.610 1.960 5.200 ;
        RECT 2.290 4.655 2.520 4.945 ;
        RECT 2.720 4.655 2.950 4.945 ;
        RECT 3.580 4.655 3.810 4.945 ;
        RECT 0.280 3.290 0.570 3.335 ;
        RECT 2.335 3.290 2.475 4.655 ;
        RECT 0.280 3.150 2.475 3.290 ;
        RECT 0.280 3.105 0.570 3.150 ;
        RECT 2.765 2.960 2.905 4.655 ;
        RECT 3.625 2.960 3.765 4.655 ;
        RECT 1.080 2.170 3.570 2.310 ;
        RECT 1.080 1.795 1.220 2.170 ;
        RECT 3.430 1.945 3.570 2.170 ;
        RECT 3.725 2.105 4.015 2.335 ;
        RECT 1.035 1.505 1.265 1.795 ;
        RECT 3.385 1.655 3.615 1.945 ;
        RECT 3.780 1.870 4.015 2.105 ;
        RECT 3.780 1.550 4.040 1.870 ;
        RECT 2.800 0.890 3.090 0.935 ;
        RECT 0.725 0.750 3.875 0.890 ;
        RECT 0.725 0.610 0.865 0.750 ;
        RECT 2.800 0.705 3.090 0.750 ;
        RECT 3.735 0.610 3.875 0.750 ;
        RECT 0.250 0.240 0.480 0.565 ;
        RECT 0.650 0.380 0.940 0.610 ;
        RECT 1.510 0.565 1.800 0.610 ;
        RECT 1.940 0.565 2.230 0.610 ;
        RECT 1.510 0.425 2.230 0.565 ;
        RECT 1.510 0.380 1.800 0.425 ;
        RECT 1.940 0.380 2.230 0.425 ;
        RECT 2.370 0.565 2.660 0.610 ;
        RECT 3.230 0.565 3.520 0.610 ;
        RECT 2.370 0.425 3.520 0.565 ;
        RECT 2.370 0.380 2.660 0.425 ;
        RECT 3.230 0.380 3.520 0.425 ;
        RECT 3.660 0.380 3.950 0.610 ;
      LAYER met2 ;
        RECT 3.780 1.550 3.840 1.870 ;
        RECT 3.980 1.550 4.040 1.870 ;
  END
END ssdv_fa_sum_1
END LIBRARY

