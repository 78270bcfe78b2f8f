VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hdr_hvt_4
  CLASS CORE ;
  FOREIGN hdr_hvt_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.600000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.405 1.235 1.275 ;
    END
  END SLEEP
  PIN VPWRA
    DIRECTION INPUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 2.460 0.680 2.600 1.870 ;
    END
  END VPWRA
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.265 6.170 4.135 ;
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
        RECT 1.460 0.635 4.255 1.995 ;
      LAYER li1 ;
        RECT 1.760 0.800 1.930 1.810 ;
        RECT 2.125 0.800 2.295 1.810 ;
        RECT 2.555 0.800 2.725 2.805 ;
        RECT 2.985 0.800 3.155 1.810 ;
        RECT 3.415 0.800 3.585 2.805 ;
        RECT 3.845 0.800 4.015 1.810 ;
        RECT 1.235 0.405 1.765 0.575 ;
      LAYER met1 ;
        RECT 2.400 1.615 2.660 1.660 ;
        RECT 1.700 1.385 4.075 1.615 ;
        RECT 2.400 1.340 2.660 1.385 ;
      LAYER met2 ;
        RECT 2.400 1.340 2.460 1.660 ;
        RECT 2.600 1.340 2.660 1.660 ;
  END
END hdr_hvt_4
END LIBRARY

