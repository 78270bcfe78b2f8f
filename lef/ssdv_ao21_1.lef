VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssdv_ao21_1
  CLASS CORE ;
  FOREIGN ssdv_ao21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.404700 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.445 0.450 2.215 ;
    END
  END X
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229500 ;
    PORT
      LAYER met2 ;
        RECT 3.380 0.680 3.520 1.870 ;
    END
  END V_REF
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.075 1.710 1.275 ;
    END
  END CLK
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.125 2.270 2.295 ;
    END
  END A2
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.445 2.690 1.615 ;
    END
  END A1
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.905 2.125 3.120 2.295 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 4.135 ;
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
        RECT 0.195 2.215 0.365 4.920 ;
        RECT 0.625 4.590 0.795 4.920 ;
        RECT 0.625 3.110 0.795 3.780 ;
        RECT 0.535 2.720 0.705 2.800 ;
        RECT 0.535 2.550 1.225 2.720 ;
        RECT 0.535 2.470 0.705 2.550 ;
        RECT 0.625 1.520 0.795 1.850 ;
        RECT 0.195 1.170 0.365 1.445 ;
        RECT 0.710 1.170 0.880 1.250 ;
        RECT 0.195 1.000 0.880 1.170 ;
        RECT 0.710 0.920 0.880 1.000 ;
        RECT 1.055 0.690 1.225 2.550 ;
        RECT 1.485 1.520 1.655 4.965 ;
        RECT 1.915 2.635 2.085 4.965 ;
        RECT 2.345 4.635 2.515 4.965 ;
        RECT 2.775 4.635 2.945 4.965 ;
        RECT 2.680 3.385 2.850 4.365 ;
        RECT 2.680 3.215 3.475 3.385 ;
        RECT 2.100 2.295 2.270 2.375 ;
        RECT 2.950 2.295 3.120 2.375 ;
        RECT 2.100 2.045 2.270 2.125 ;
        RECT 2.950 2.045 3.120 2.125 ;
        RECT 2.520 1.615 2.690 1.695 ;
        RECT 3.305 1.625 3.475 3.215 ;
        RECT 2.520 1.365 2.690 1.445 ;
        RECT 1.540 1.275 1.710 1.325 ;
        RECT 1.540 0.995 1.710 1.075 ;
        RECT 1.885 0.915 3.335 1.085 ;
        RECT 1.455 0.335 1.625 0.745 ;
        RECT 1.885 0.415 2.055 0.915 ;
        RECT 2.735 0.415 2.905 0.745 ;
        RECT 3.165 0.415 3.335 0.915 ;
      LAYER met1 ;
        RECT 0.595 4.610 0.825 5.200 ;
        RECT 2.315 4.655 2.545 4.945 ;
        RECT 0.595 3.660 0.825 3.735 ;
        RECT 2.360 3.660 2.500 4.655 ;
        RECT 0.595 3.520 2.500 3.660 ;
        RECT 0.595 3.445 0.825 3.520 ;
        RECT 2.745 2.960 2.975 4.945 ;
        RECT 3.320 1.855 3.580 1.870 ;
        RECT 0.595 1.755 0.825 1.830 ;
        RECT 1.455 1.755 1.685 1.830 ;
        RECT 0.595 1.615 1.685 1.755 ;
        RECT 0.595 1.540 0.825 1.615 ;
        RECT 1.455 1.540 1.685 1.615 ;
        RECT 3.275 1.565 3.580 1.855 ;
        RECT 3.320 1.550 3.580 1.565 ;
        RECT 0.995 0.845 1.285 0.890 ;
        RECT 0.995 0.775 2.890 0.845 ;
        RECT 0.995 0.705 2.965 0.775 ;
        RECT 0.995 0.660 1.285 0.705 ;
        RECT 1.425 0.240 1.655 0.565 ;
        RECT 2.675 0.545 2.965 0.705 ;
      LAYER met2 ;
        RECT 3.320 1.550 3.380 1.870 ;
        RECT 3.520 1.550 3.580 1.870 ;
  END
END ssdv_ao21_1
END LIBRARY

