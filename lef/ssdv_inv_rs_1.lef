VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssdv_inv_rs_1
  CLASS CORE ;
  FOREIGN ssdv_inv_rs_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN V_REF
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER met2 ;
        RECT 1.540 0.680 1.680 1.870 ;
    END
  END V_REF
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 4.115 0.895 4.445 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.404700 ;
    PORT
      LAYER li1 ;
        RECT 1.065 3.145 1.235 3.655 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 4.135 ;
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
        RECT 0.635 4.800 0.805 5.130 ;
        RECT 0.205 0.455 0.375 0.785 ;
        RECT 0.635 0.455 0.805 3.780 ;
        RECT 1.065 3.655 1.235 5.130 ;
        RECT 1.065 3.110 1.235 3.145 ;
        RECT 1.065 1.245 1.235 1.325 ;
        RECT 1.065 1.075 1.695 1.245 ;
        RECT 1.065 0.995 1.235 1.075 ;
        RECT 1.065 0.455 1.235 0.785 ;
      LAYER met1 ;
        RECT 0.605 4.820 0.835 5.200 ;
        RECT 0.220 0.765 0.360 2.480 ;
        RECT 1.080 0.765 1.220 2.480 ;
        RECT 1.480 1.000 1.740 1.320 ;
        RECT 0.175 0.475 0.405 0.765 ;
        RECT 1.035 0.475 1.265 0.765 ;
      LAYER met2 ;
        RECT 1.480 1.000 1.540 1.320 ;
        RECT 1.680 1.000 1.740 1.320 ;
  END
END ssdv_inv_rs_1
END LIBRARY

