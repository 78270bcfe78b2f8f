VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssdv_fa_carry_1
  CLASS CORE ;
  FOREIGN ssdv_fa_carry_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.306000 ;
    PORT
      LAYER met2 ;
        RECT 2.920 0.680 3.060 1.870 ;
    END
  END V_REF
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.535 1.330 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.075 1.735 1.615 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.490 1.075 3.075 1.275 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.075 0.455 1.275 ;
    END
  END CLK
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    ANTENNADIFFAREA 0.586700 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.400 2.165 1.650 ;
    END
  END CON
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.404700 ;
    PORT
      LAYER li1 ;
        RECT 1.065 3.615 1.500 3.995 ;
    END
  END CO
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
        RECT 0.555 3.535 0.725 3.615 ;
        RECT 0.340 3.035 0.510 3.320 ;
        RECT 0.195 2.865 0.510 3.035 ;
        RECT 0.195 1.470 0.365 2.865 ;
        RECT 0.770 2.635 0.940 3.320 ;
        RECT 1.330 3.110 1.500 3.615 ;
        RECT 1.760 3.505 3.350 3.675 ;
        RECT 1.760 3.110 1.930 3.505 ;
        RECT 1.670 2.635 1.840 2.800 ;
        RECT 0.625 2.465 2.165 2.635 ;
        RECT 0.625 1.470 0.795 2.465 ;
        RECT 1.995 1.650 2.165 2.465 ;
        RECT 3.560 1.745 3.730 4.445 ;
        RECT 1.515 1.245 1.525 1.615 ;
        RECT 2.905 1.575 3.730 1.745 ;
        RECT 0.455 1.075 0.620 1.245 ;
        RECT 1.485 1.075 1.525 1.245 ;
        RECT 1.735 1.075 1.815 1.245 ;
        RECT 0.275 0.335 0.445 0.745 ;
        RECT 0.705 0.415 0.875 0.905 ;
        RECT 1.135 0.410 1.305 0.745 ;
        RECT 1.565 0.415 1.735 0.905 ;
        RECT 1.995 0.735 2.165 1.400 ;
        RECT 3.560 0.995 3.730 1.575 ;
        RECT 2.355 0.415 2.525 0.905 ;
        RECT 2.785 0.410 2.955 0.745 ;
        RECT 3.345 0.455 3.515 0.785 ;
        RECT 3.775 0.455 3.945 0.785 ;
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
        RECT 0.135 2.305 0.425 2.335 ;
        RECT 0.135 2.165 3.500 2.305 ;
        RECT 0.135 2.105 0.425 2.165 ;
        RECT 2.860 1.500 3.120 1.820 ;
        RECT 0.645 0.890 0.935 0.935 ;
        RECT 1.505 0.890 1.795 0.935 ;
        RECT 0.645 0.750 1.795 0.890 ;
        RECT 0.645 0.705 0.935 0.750 ;
        RECT 1.505 0.705 1.795 0.750 ;
        RECT 1.935 0.705 2.585 0.935 ;
        RECT 3.360 0.725 3.500 2.165 ;
        RECT 3.790 0.725 3.930 2.480 ;
        RECT 1.075 0.565 1.365 0.610 ;
        RECT 2.725 0.565 3.015 0.610 ;
        RECT 0.245 0.240 0.475 0.565 ;
        RECT 1.075 0.425 3.015 0.565 ;
        RECT 3.315 0.435 3.545 0.725 ;
        RECT 3.745 0.435 3.975 0.725 ;
        RECT 1.075 0.380 1.365 0.425 ;
        RECT 2.725 0.380 3.015 0.425 ;
      LAYER met2 ;
        RECT 2.860 1.500 2.920 1.820 ;
        RECT 3.060 1.500 3.120 1.820 ;
  END
END ssdv_fa_carry_1
END LIBRARY

