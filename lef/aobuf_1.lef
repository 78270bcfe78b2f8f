VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO aobuf_1
  CLASS CORE ;
  FOREIGN aobuf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.138000 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.300 4.610 1.800 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.325250 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.400 2.725 1.970 ;
    END
  END X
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
        RECT 0.000 -0.240 5.520 0.240 ;
    END
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 2.765 5.710 4.135 ;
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
        RECT 1.460 0.635 3.825 1.495 ;
      LAYER li1 ;
        RECT 3.200 1.800 3.370 1.880 ;
        RECT 3.200 1.630 4.285 1.800 ;
        RECT 3.200 1.550 3.370 1.630 ;
        RECT 0.420 1.345 0.590 1.425 ;
        RECT 0.420 1.175 1.285 1.345 ;
        RECT 0.420 1.095 0.590 1.175 ;
        RECT 0.205 0.255 0.375 0.925 ;
        RECT 0.635 0.255 0.805 0.925 ;
        RECT 1.115 0.575 1.285 1.175 ;
        RECT 1.760 0.890 1.930 1.220 ;
        RECT 2.125 0.890 2.295 1.220 ;
        RECT 2.555 0.890 2.725 1.400 ;
        RECT 2.985 0.890 3.155 1.220 ;
        RECT 3.415 0.575 3.585 1.220 ;
        RECT 4.440 0.865 4.610 1.300 ;
        RECT 4.225 0.575 4.395 0.630 ;
        RECT 1.115 0.405 4.395 0.575 ;
        RECT 4.225 0.300 4.395 0.405 ;
        RECT 4.655 0.300 4.825 0.630 ;
      LAYER met1 ;
        RECT 2.495 1.470 2.785 1.515 ;
        RECT 0.650 1.330 2.785 1.470 ;
        RECT 0.650 0.705 0.790 1.330 ;
        RECT 2.495 1.285 2.785 1.330 ;
        RECT 2.370 1.115 2.690 1.130 ;
        RECT 1.700 0.885 3.215 1.115 ;
        RECT 2.370 0.870 2.690 0.885 ;
        RECT 0.175 0.240 0.405 0.590 ;
        RECT 0.605 0.415 0.835 0.705 ;
        RECT 4.625 0.240 4.855 0.590 ;
      LAYER met2 ;
        RECT 2.370 0.870 2.460 1.130 ;
        RECT 2.600 0.870 2.690 1.130 ;
  END
END aobuf_1
END LIBRARY

