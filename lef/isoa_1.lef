VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO isoa_1
  CLASS CORE ;
  FOREIGN isoa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.138000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.405 1.235 1.300 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.138000 ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.405 4.915 1.300 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.257600 ;
    PORT
      LAYER li1 ;
        RECT 3.825 2.400 4.015 3.985 ;
    END
  END X
  PIN VPWRA
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.920 0.680 3.060 1.870 ;
    END
  END VPWRA
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 6.440 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.440 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.765 6.630 4.135 ;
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
        RECT 1.460 0.635 4.685 1.495 ;
      LAYER li1 ;
        RECT 2.125 3.385 2.295 4.920 ;
        RECT 2.985 4.590 3.155 4.965 ;
        RECT 2.770 3.885 2.940 4.215 ;
        RECT 3.415 3.985 3.585 4.920 ;
        RECT 3.845 4.590 4.015 4.965 ;
        RECT 3.415 3.815 3.825 3.985 ;
        RECT 3.200 3.385 3.370 3.465 ;
        RECT 2.125 3.215 3.370 3.385 ;
        RECT 2.125 1.685 2.295 3.215 ;
        RECT 3.200 3.135 3.370 3.215 ;
        RECT 3.845 2.085 4.015 2.400 ;
        RECT 3.415 1.915 4.015 2.085 ;
        RECT 2.125 1.515 2.725 1.685 ;
        RECT 1.760 0.890 1.930 1.220 ;
        RECT 2.125 0.890 2.295 1.220 ;
        RECT 2.555 0.890 2.725 1.515 ;
        RECT 2.985 0.890 3.155 1.220 ;
        RECT 3.415 0.890 3.585 1.915 ;
        RECT 3.845 0.890 4.015 1.220 ;
        RECT 4.275 0.890 4.445 4.920 ;
        RECT 1.235 0.405 2.590 0.575 ;
        RECT 3.980 0.405 4.745 0.575 ;
      LAYER met1 ;
        RECT 2.955 4.735 3.185 5.200 ;
        RECT 3.815 4.735 4.045 5.200 ;
        RECT 2.710 4.120 3.000 4.165 ;
        RECT 4.215 4.120 4.505 4.165 ;
        RECT 2.710 3.980 4.505 4.120 ;
        RECT 2.710 3.935 3.000 3.980 ;
        RECT 4.215 3.935 4.505 3.980 ;
        RECT 2.830 1.115 3.150 1.130 ;
        RECT 1.700 0.885 4.075 1.115 ;
        RECT 2.830 0.870 3.150 0.885 ;
      LAYER met2 ;
        RECT 2.830 0.870 2.920 1.130 ;
        RECT 3.060 0.870 3.150 1.130 ;
  END
END isoa_1
END LIBRARY

