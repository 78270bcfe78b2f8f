VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO hdr_hvt_8
  CLASS CORE ;
  FOREIGN hdr_hvt_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.200000 ;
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
        RECT 0.000 -0.240 7.820 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 7.820 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 3.265 8.010 4.135 ;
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
        RECT 1.460 0.635 5.975 1.995 ;
      LAYER li1 ;
        RECT 1.760 0.800 1.930 1.810 ;
        RECT 2.125 0.800 2.295 1.810 ;
        RECT 2.555 0.800 2.725 2.805 ;
        RECT 2.985 0.800 3.155 1.810 ;
        RECT 3.415 0.800 3.585 2.805 ;
        RECT 3.845 0.800 4.015 1.810 ;
        RECT 4.275 0.800 4.445 2.805 ;
        RECT 4.705 0.800 4.875 1.810 ;
        RECT 5.135 0.800 5.305 2.805 ;
        RECT 5.565 0.800 5.735 1.810 ;
        RECT 1.235 0.405 1.765 0.575 ;
      LAYER met1 ;
        RECT 2.400 1.615 2.660 1.660 ;
        RECT 1.700 1.385 5.795 1.615 ;
        RECT 2.400 1.340 2.660 1.385 ;
      LAYER met2 ;
        RECT 2.400 1.340 2.460 1.660 ;
        RECT 2.600 1.340 2.660 1.660 ;
  END
END hdr_hvt_8
END LIBRARY

