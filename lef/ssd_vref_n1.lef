# ssd_vref_n1: not for a working block: at 1.8 V no reduced-swing cell of this library works with V_REF from this generator (n = 1, VDD - 1 Vthn; reports/n_sweep.md); use ssd_vref_n0
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssd_vref_n1
  CLASS CORE ;
  FOREIGN ssd_vref_n1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.200000 ;
    ANTENNADIFFAREA 0.185250 ;
    PORT
      LAYER met2 ;
        RECT 3.380 0.680 3.520 1.870 ;
    END
  END V_REF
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
        RECT -0.190 1.305 6.630 4.135 ;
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
        RECT 0.205 4.515 0.375 5.185 ;
        RECT 2.485 4.515 2.655 5.185 ;
        RECT 4.765 4.515 4.935 5.185 ;
        RECT 5.325 4.345 5.495 5.185 ;
        RECT 5.755 4.345 5.925 5.185 ;
        RECT 4.410 4.175 5.495 4.345 ;
        RECT 3.365 0.995 3.535 1.485 ;
        RECT 5.325 0.995 5.495 4.175 ;
        RECT 5.665 4.015 5.925 4.345 ;
        RECT 5.755 2.635 5.925 4.015 ;
        RECT 0.205 0.255 0.375 0.925 ;
        RECT 2.485 0.255 2.655 0.925 ;
        RECT 4.765 0.255 4.935 0.925 ;
      LAYER met1 ;
        RECT 0.175 4.875 0.405 5.200 ;
        RECT 2.455 4.875 2.685 5.200 ;
        RECT 4.735 4.875 4.965 5.200 ;
        RECT 3.320 1.240 3.580 1.560 ;
        RECT 0.175 0.240 0.405 0.565 ;
        RECT 2.455 0.240 2.685 0.565 ;
        RECT 4.735 0.240 4.965 0.565 ;
      LAYER met2 ;
        RECT 3.320 1.240 3.380 1.560 ;
        RECT 3.520 1.240 3.580 1.560 ;
  END
END ssd_vref_n1
END LIBRARY

