VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssd_inv_rs_1
  CLASS CORE ;
  FOREIGN ssd_inv_rs_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER met2 ;
        RECT 3.380 0.680 3.520 1.870 ;
    END
  END V_REF
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.243000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.820 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.287700 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.375 1.955 ;
    END
  END Y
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
        RECT 1.460 0.635 3.395 1.595 ;
      LAYER li1 ;
        RECT 2.555 4.635 2.725 4.965 ;
        RECT 0.205 2.015 2.725 2.185 ;
        RECT 0.205 1.955 0.375 2.015 ;
        RECT 0.620 1.650 1.065 1.820 ;
        RECT 1.235 1.650 2.365 1.820 ;
        RECT 0.620 0.865 0.790 1.650 ;
        RECT 1.760 1.200 1.930 1.270 ;
        RECT 2.125 1.200 2.295 1.270 ;
        RECT 1.760 1.030 2.295 1.200 ;
        RECT 1.760 0.940 1.930 1.030 ;
        RECT 0.205 0.300 0.375 0.765 ;
        RECT 0.635 0.300 0.805 0.630 ;
        RECT 2.125 0.585 2.295 1.030 ;
        RECT 2.555 0.940 2.725 2.015 ;
        RECT 2.985 0.585 3.155 4.965 ;
        RECT 3.415 4.635 3.585 4.965 ;
        RECT 3.365 1.615 3.535 4.265 ;
        RECT 2.125 0.415 3.155 0.585 ;
      LAYER met1 ;
        RECT 2.525 4.705 2.755 4.995 ;
        RECT 3.385 4.705 3.615 4.995 ;
        RECT 2.570 2.960 2.710 4.705 ;
        RECT 3.430 2.960 3.570 4.705 ;
        RECT 3.320 1.540 3.580 1.860 ;
        RECT 0.605 0.240 0.835 0.595 ;
      LAYER met2 ;
        RECT 3.320 1.540 3.380 1.860 ;
        RECT 3.520 1.540 3.580 1.860 ;
  END
END ssd_inv_rs_1
END LIBRARY

