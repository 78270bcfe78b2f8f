VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO aobuf_4
  CLASS CORE ;
  FOREIGN aobuf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 4.615 3.200 4.915 3.900 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.924000 ;
    PORT
      LAYER li1 ;
        RECT 2.555 3.715 3.585 3.995 ;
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
        RECT -0.190 3.265 6.630 4.135 ;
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
        RECT 1.460 0.635 4.685 1.995 ;
      LAYER li1 ;
        RECT 2.125 4.515 2.295 5.185 ;
        RECT 2.555 3.995 2.725 5.185 ;
        RECT 2.985 4.515 3.155 5.185 ;
        RECT 3.415 3.995 3.585 5.185 ;
        RECT 3.845 4.515 4.015 5.185 ;
        RECT 1.735 3.165 2.065 3.335 ;
        RECT 1.760 0.800 1.930 1.810 ;
        RECT 2.125 0.800 2.295 1.810 ;
        RECT 2.555 0.800 2.725 3.715 ;
        RECT 2.985 0.800 3.155 1.810 ;
        RECT 3.415 0.800 3.585 3.715 ;
        RECT 3.845 0.800 4.015 1.810 ;
        RECT 4.275 0.800 4.445 5.185 ;
      LAYER met1 ;
        RECT 2.095 4.735 2.325 5.200 ;
        RECT 2.955 4.735 3.185 5.200 ;
        RECT 3.815 4.735 4.045 5.200 ;
        RECT 1.755 3.320 2.045 3.365 ;
        RECT 4.215 3.320 4.505 3.365 ;
        RECT 1.755 3.180 4.505 3.320 ;
        RECT 1.755 3.135 2.045 3.180 ;
        RECT 4.215 3.135 4.505 3.180 ;
        RECT 2.830 1.115 3.150 1.130 ;
        RECT 1.700 0.885 4.075 1.115 ;
        RECT 2.830 0.870 3.150 0.885 ;
      LAYER met2 ;
        RECT 2.830 0.870 2.920 1.130 ;
        RECT 3.060 0.870 3.150 1.130 ;
  END
END aobuf_4
END LIBRARY

