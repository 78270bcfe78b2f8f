VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO rjb_fa_sum_1
  CLASS CORE ;
  FOREIGN rjb_fa_sum_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.076500 ;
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
        RECT 3.265 1.785 3.535 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.075 1.880 1.275 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.355 1.865 ;
    END
  END CI
  PIN CON
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.695 1.535 3.075 1.955 ;
    END
  END CON
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 0.555 3.405 0.775 3.735 ;
    END
  END CLK
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.420000 ;
    ANTENNADIFFAREA 0.265050 ;
    PORT
      LAYER li1 ;
        RECT 1.925 3.485 2.155 3.995 ;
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
        RECT 0.205 1.515 0.375 5.015 ;
        RECT 0.635 4.685 0.805 5.015 ;
        RECT 1.885 4.635 2.055 4.965 ;
        RECT 2.315 4.885 2.485 4.965 ;
        RECT 2.875 4.885 3.045 4.920 ;
        RECT 2.315 4.715 3.045 4.885 ;
        RECT 1.810 4.195 2.140 4.365 ;
        RECT 2.315 3.995 2.485 4.715 ;
        RECT 2.875 4.590 3.045 4.715 ;
        RECT 3.305 4.590 3.475 4.920 ;
        RECT 2.155 3.610 2.485 3.995 ;
        RECT 0.550 2.100 0.720 2.805 ;
        RECT 1.035 2.635 1.205 3.320 ;
        RECT 2.315 2.720 2.485 3.320 ;
        RECT 2.875 3.105 3.045 3.435 ;
        RECT 2.965 2.720 3.135 2.800 ;
        RECT 2.315 2.550 3.135 2.720 ;
        RECT 3.305 2.635 3.475 3.435 ;
        RECT 0.980 2.385 1.150 2.430 ;
        RECT 2.315 2.385 2.525 2.550 ;
        RECT 2.965 2.470 3.135 2.550 ;
        RECT 0.980 2.215 2.525 2.385 ;
        RECT 0.980 2.100 1.150 2.215 ;
        RECT 2.015 1.535 2.185 1.865 ;
        RECT 1.710 1.275 1.880 1.325 ;
        RECT 0.340 1.075 1.525 1.245 ;
        RECT 1.710 0.995 1.880 1.075 ;
        RECT 0.205 0.410 0.375 0.745 ;
        RECT 0.635 0.415 0.805 0.905 ;
        RECT 1.065 0.410 1.235 0.745 ;
        RECT 2.355 0.415 2.525 2.215 ;
        RECT 3.265 1.245 3.435 1.785 ;
        RECT 3.800 1.625 3.970 3.485 ;
        RECT 2.920 1.075 3.435 1.245 ;
        RECT 2.785 0.415 2.955 0.905 ;
        RECT 3.215 0.410 3.385 0.745 ;
      LAYER met1 ;
        RECT 0.605 4.705 0.835 5.200 ;
        RECT 1.825 4.870 2.115 4.915 ;
        RECT 1.825 4.730 3.030 4.870 ;
        RECT 1.825 4.685 2.115 4.730 ;
        RECT 1.860 4.410 2.090 4.425 ;
        RECT 1.815 4.150 2.135 4.410 ;
        RECT 1.860 4.135 2.090 4.150 ;
        RECT 2.890 3.415 3.030 4.730 ;
        RECT 3.275 4.610 3.505 5.200 ;
        RECT 2.845 3.125 3.075 3.415 ;
        RECT 3.755 3.240 4.015 3.560 ;
        RECT 3.780 1.855 4.040 1.870 ;
        RECT 0.175 1.455 0.405 1.745 ;
        RECT 1.985 1.520 2.215 1.845 ;
        RECT 3.770 1.565 4.040 1.855 ;
        RECT 3.205 1.520 3.495 1.565 ;
        RECT 3.780 1.550 4.040 1.565 ;
        RECT 0.220 0.610 0.360 1.455 ;
        RECT 1.985 1.380 3.495 1.520 ;
        RECT 3.205 1.335 3.495 1.380 ;
        RECT 0.575 0.890 0.865 0.935 ;
        RECT 2.725 0.890 3.015 0.935 ;
        RECT 0.575 0.750 3.015 0.890 ;
        RECT 0.575 0.705 0.865 0.750 ;
        RECT 2.725 0.705 3.015 0.750 ;
        RECT 0.145 0.565 0.435 0.610 ;
        RECT 1.005 0.565 1.295 0.610 ;
        RECT 3.155 0.565 3.445 0.610 ;
        RECT 0.145 0.425 3.445 0.565 ;
        RECT 0.145 0.380 0.435 0.425 ;
        RECT 1.005 0.380 1.295 0.425 ;
        RECT 3.155 0.380 3.445 0.425 ;
      LAYER met2 ;
        RECT 1.815 4.150 2.135 4.410 ;
        RECT 1.905 3.470 2.045 4.150 ;
        RECT 3.755 3.470 4.015 3.560 ;
        RECT 1.905 3.330 4.015 3.470 ;
        RECT 3.755 3.240 4.015 3.330 ;
        RECT 3.780 1.550 3.840 1.870 ;
        RECT 3.980 1.550 4.040 1.870 ;
  END
END rjb_fa_sum_1
END LIBRARY

