VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_fa_carry_1
  CLASS CORE ;
  FOREIGN dom_fa_carry_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nw_dbl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.025 1.100 1.355 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.195000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 3.335 1.530 3.665 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 0.510 4.015 0.775 4.345 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.160500 ;
    PORT
      LAYER li1 ;
        RECT 1.845 1.105 2.155 1.325 ;
    END
  END CLK
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 2.445 4.165 2.735 4.335 ;
    END
  END CO
  PIN CON
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    ANTENNADIFFAREA 0.488100 ;
    PORT
      LAYER li1 ;
        RECT 0.145 3.400 0.340 3.750 ;
    END
  END CON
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
        RECT 0.285 4.685 0.455 5.185 ;
        RECT 0.170 4.515 0.455 4.685 ;
        RECT 0.715 4.515 0.885 5.185 ;
        RECT 0.170 3.750 0.340 4.515 ;
        RECT 1.145 4.335 1.315 5.185 ;
        RECT 1.575 4.515 1.745 5.185 ;
        RECT 2.135 4.515 2.305 5.185 ;
        RECT 2.565 4.335 2.735 5.185 ;
        RECT 1.145 4.165 1.870 4.335 ;
        RECT 0.170 1.615 0.340 3.400 ;
        RECT 1.700 3.155 1.870 4.165 ;
        RECT 1.505 2.985 1.870 3.155 ;
        RECT 1.505 0.745 1.675 2.985 ;
        RECT 2.135 2.940 2.305 3.950 ;
        RECT 2.565 3.085 2.735 4.165 ;
        RECT 2.565 2.915 2.940 3.085 ;
        RECT 1.845 1.520 2.015 2.705 ;
        RECT 2.195 2.550 2.525 2.720 ;
        RECT 2.275 1.520 2.445 2.550 ;
        RECT 2.770 2.070 2.940 2.915 ;
        RECT 2.705 1.520 2.875 1.850 ;
        RECT 1.845 0.995 2.015 1.105 ;
        RECT 0.715 0.415 0.885 0.745 ;
        RECT 1.505 0.515 1.745 0.745 ;
        RECT 1.575 0.415 1.745 0.515 ;
        RECT 2.005 0.365 2.175 0.745 ;
      LAYER met1 ;
        RECT 0.655 5.015 0.945 5.060 ;
        RECT 1.515 5.015 1.805 5.060 ;
        RECT 0.655 4.875 1.805 5.015 ;
        RECT 0.655 4.830 0.945 4.875 ;
        RECT 1.515 4.830 1.805 4.875 ;
        RECT 2.105 4.755 2.335 5.200 ;
        RECT 2.105 3.105 2.335 3.395 ;
        RECT 2.150 2.960 2.290 3.105 ;
        RECT 1.815 2.475 2.045 2.480 ;
        RECT 0.140 1.770 0.370 1.845 ;
        RECT 2.720 1.840 2.860 2.480 ;
        RECT 2.215 1.770 2.505 1.810 ;
        RECT 0.140 1.630 2.505 1.770 ;
        RECT 0.140 1.555 0.370 1.630 ;
        RECT 2.215 1.580 2.505 1.630 ;
        RECT 0.185 0.670 0.325 1.555 ;
        RECT 2.675 1.550 2.905 1.840 ;
        RECT 0.655 0.670 0.945 0.715 ;
        RECT 0.185 0.530 0.945 0.670 ;
        RECT 0.655 0.485 0.945 0.530 ;
        RECT 1.975 0.240 2.205 0.595 ;
  END
END dom_fa_carry_1
END LIBRARY

