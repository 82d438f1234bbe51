VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE fe_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END fe_dh

MACRO fe_dcotrim4_1
  CLASS CORE ;
  FOREIGN fe_dcotrim4_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.880 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fe_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.740500 ;
    PORT
      LAYER li1 ;
        RECT 1.355 1.105 1.865 1.615 ;
    END
  END A
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 10.385 1.105 10.895 1.615 ;
    END
  END T0
  PIN T1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.258000 ;
    PORT
      LAYER li1 ;
        RECT 8.540 1.105 9.050 1.615 ;
    END
  END T1
  PIN T2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.402000 ;
    PORT
      LAYER li1 ;
        RECT 5.855 1.105 6.365 1.615 ;
    END
  END T2
  PIN T3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.654000 ;
    PORT
      LAYER li1 ;
        RECT 2.035 1.105 2.545 1.615 ;
    END
  END T3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.880 0.240 ;
        RECT 0.000 5.200 12.880 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.880 1.015 ;
        RECT 0.000 4.425 12.880 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.070 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 12.880 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.385200 ;
    PORT
      LAYER li1 ;
        RECT 1.015 0.255 12.125 0.485 ;
        RECT 12.125 0.255 12.295 0.840 ;
        RECT 0.175 0.415 0.345 1.105 ;
        RECT 6.755 0.485 6.925 0.820 ;
        RECT 8.435 0.485 8.605 0.820 ;
        RECT 2.390 0.485 2.560 0.830 ;
        RECT 4.070 0.485 4.240 0.830 ;
        RECT 5.750 0.485 5.920 0.830 ;
        RECT 10.280 0.485 10.450 0.830 ;
        RECT 1.015 0.485 1.185 1.615 ;
        RECT 11.285 0.485 11.455 3.330 ;
        RECT 3.230 0.485 3.400 3.340 ;
        RECT 4.910 0.485 5.080 3.340 ;
        RECT 9.440 0.485 9.610 3.340 ;
        RECT 7.595 0.485 7.765 3.350 ;
        RECT 0.175 1.105 1.015 1.615 ;
        RECT 0.595 1.615 0.765 5.025 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 12.880 0.085 ;
        RECT 0.595 0.085 0.765 0.745 ;
        RECT 2.730 0.655 3.060 0.825 ;
        RECT 3.570 0.655 3.900 0.825 ;
        RECT 4.410 0.655 4.740 0.825 ;
        RECT 5.250 0.655 5.580 0.825 ;
        RECT 7.095 0.655 7.425 0.825 ;
        RECT 7.935 0.655 8.265 0.825 ;
        RECT 9.780 0.655 10.110 0.825 ;
        RECT 11.625 0.655 11.955 0.825 ;
        RECT 7.175 0.825 7.345 5.120 ;
        RECT 8.015 0.825 8.185 5.120 ;
        RECT 2.810 0.825 2.980 5.130 ;
        RECT 3.650 0.825 3.820 5.130 ;
        RECT 4.490 0.825 4.660 5.130 ;
        RECT 5.330 0.825 5.500 5.130 ;
        RECT 9.860 0.825 10.030 5.130 ;
        RECT 11.705 0.825 11.875 5.140 ;
        RECT 0.175 1.810 0.345 2.805 ;
        RECT 1.015 1.810 1.185 3.960 ;
        RECT 6.755 2.090 6.925 3.350 ;
        RECT 8.435 2.090 8.605 3.350 ;
        RECT 2.390 2.100 2.560 3.340 ;
        RECT 4.070 2.100 4.240 3.340 ;
        RECT 5.750 2.100 5.920 3.340 ;
        RECT 10.280 2.100 10.450 3.340 ;
        RECT 12.125 2.635 12.295 3.330 ;
        RECT 1.500 3.000 1.670 5.140 ;
        RECT 6.235 3.000 6.405 5.140 ;
        RECT 8.920 3.000 9.090 5.140 ;
        RECT 10.765 3.000 10.935 5.140 ;
        RECT 10.935 3.705 11.225 3.875 ;
        RECT 1.670 3.725 1.960 3.895 ;
        RECT 9.090 3.725 9.380 3.895 ;
        RECT 6.405 3.745 6.695 3.915 ;
        RECT 1.015 4.695 1.185 5.355 ;
        RECT 6.755 4.790 6.925 5.355 ;
        RECT 7.595 4.790 7.765 5.355 ;
        RECT 8.435 4.790 8.605 5.355 ;
        RECT 2.390 4.800 2.560 5.355 ;
        RECT 3.230 4.800 3.400 5.355 ;
        RECT 4.070 4.800 4.240 5.355 ;
        RECT 4.910 4.800 5.080 5.355 ;
        RECT 5.750 4.800 5.920 5.355 ;
        RECT 9.440 4.800 9.610 5.355 ;
        RECT 10.280 4.800 10.450 5.355 ;
        RECT 12.125 4.810 12.295 5.355 ;
        RECT 0.000 5.355 12.880 5.525 ;
  END
END fe_dcotrim4_1

END LIBRARY
