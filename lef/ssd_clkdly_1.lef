VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ssd_clkdly_1
  CLASS CORE ;
  FOREIGN ssd_clkdly_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.433500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 3.535 0.805 3.995 ;
    END
  END CLK
  PIN CLKD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 3.045 3.825 3.535 3.995 ;
    END
  END CLKD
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
        RECT 0.635 4.685 0.805 5.015 ;
        RECT 1.495 4.685 1.665 5.015 ;
        RECT 2.615 4.685 2.785 5.015 ;
        RECT 1.365 4.365 1.535 4.445 ;
        RECT 1.365 4.195 2.225 4.365 ;
        RECT 1.365 4.115 1.535 4.195 ;
        RECT 0.205 2.990 0.375 3.585 ;
        RECT 0.635 2.635 0.805 3.320 ;
        RECT 1.065 2.990 1.235 3.585 ;
        RECT 1.495 2.635 1.665 3.320 ;
        RECT 2.055 2.805 2.225 4.195 ;
        RECT 2.705 4.115 2.875 4.445 ;
        RECT 3.045 3.995 3.215 5.015 ;
        RECT 2.615 3.015 2.785 3.780 ;
        RECT 3.045 3.110 3.215 3.825 ;
        RECT 2.055 2.635 3.055 2.805 ;
        RECT 0.205 1.965 0.375 2.295 ;
        RECT 0.735 1.965 0.905 2.295 ;
        RECT 1.265 1.695 1.435 2.295 ;
        RECT 1.825 1.965 1.995 2.295 ;
        RECT 2.355 1.965 2.525 2.295 ;
        RECT 2.885 1.965 3.055 2.635 ;
        RECT 1.265 1.525 2.340 1.695 ;
        RECT 0.205 0.845 1.250 1.015 ;
        RECT 1.825 0.845 2.870 1.015 ;
        RECT 0.205 0.300 0.375 0.845 ;
        RECT 0.735 0.300 0.905 0.630 ;
        RECT 1.265 0.300 1.435 0.630 ;
        RECT 1.825 0.300 1.995 0.845 ;
        RECT 2.355 0.300 2.525 0.630 ;
        RECT 2.885 0.300 3.055 0.630 ;
      LAYER met1 ;
        RECT 0.605 4.705 0.835 5.200 ;
        RECT 1.465 4.705 1.695 4.995 ;
        RECT 2.585 4.705 2.815 5.200 ;
        RECT 0.145 3.570 0.435 3.615 ;
        RECT 1.005 3.570 1.295 3.615 ;
        RECT 1.510 3.570 1.650 4.705 ;
        RECT 2.675 4.135 2.905 4.425 ;
        RECT 2.720 3.570 2.860 4.135 ;
        RECT 0.145 3.430 2.860 3.570 ;
        RECT 0.145 3.385 0.435 3.430 ;
        RECT 1.005 3.385 1.295 3.430 ;
        RECT 2.585 2.960 2.815 3.245 ;
        RECT 0.750 2.275 0.890 2.480 ;
        RECT 2.370 2.275 2.510 2.480 ;
        RECT 0.175 1.985 0.405 2.275 ;
        RECT 0.705 1.985 0.935 2.275 ;
        RECT 1.235 1.985 1.465 2.275 ;
        RECT 1.795 1.985 2.025 2.275 ;
        RECT 2.325 1.985 2.555 2.275 ;
        RECT 2.855 1.985 3.085 2.275 ;
        RECT 0.220 0.670 0.360 1.985 ;
        RECT 1.280 0.670 1.420 1.985 ;
        RECT 1.840 0.670 1.980 1.985 ;
        RECT 2.900 0.670 3.040 1.985 ;
        RECT 0.175 0.380 0.405 0.670 ;
        RECT 0.705 0.240 0.935 0.610 ;
        RECT 1.235 0.380 1.465 0.670 ;
        RECT 1.795 0.380 2.025 0.670 ;
        RECT 2.325 0.240 2.555 0.610 ;
        RECT 2.855 0.380 3.085 0.670 ;
  END
END ssd_clkdly_1
END LIBRARY

