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
  SIZE 13.800 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fe_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.327500 ;
    PORT
      LAYER li1 ;
        RECT 2.615 1.105 3.125 1.615 ;
    END
  END A
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.189000 ;
    PORT
      LAYER li1 ;
        RECT 11.645 1.105 12.155 1.615 ;
    END
  END T0
  PIN T1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 9.800 1.105 10.310 1.615 ;
    END
  END T1
  PIN T2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378000 ;
    PORT
      LAYER li1 ;
        RECT 7.115 1.105 7.625 1.615 ;
    END
  END T2
  PIN T3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 3.295 1.105 3.805 1.615 ;
    END
  END T3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.800 0.240 ;
        RECT 0.000 5.200 13.800 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 13.800 1.015 ;
        RECT 0.000 4.425 13.800 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.990 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.800 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 4.826000 ;
    PORT
      LAYER li1 ;
        RECT 2.275 0.255 13.385 0.485 ;
        RECT 13.385 0.255 13.555 0.840 ;
        RECT 0.595 0.415 0.765 1.105 ;
        RECT 1.435 0.415 1.605 1.105 ;
        RECT 3.650 0.485 3.820 0.840 ;
        RECT 5.330 0.485 5.500 0.840 ;
        RECT 7.010 0.485 7.180 0.840 ;
        RECT 8.015 0.485 8.185 0.840 ;
        RECT 9.695 0.485 9.865 0.840 ;
        RECT 11.540 0.485 11.710 0.840 ;
        RECT 2.275 0.485 2.445 1.615 ;
        RECT 4.490 0.485 4.660 3.330 ;
        RECT 6.170 0.485 6.340 3.330 ;
        RECT 8.855 0.485 9.025 3.330 ;
        RECT 10.700 0.485 10.870 3.330 ;
        RECT 12.545 0.485 12.715 3.330 ;
        RECT 0.175 1.105 2.275 1.615 ;
        RECT 0.175 1.615 0.345 5.025 ;
        RECT 1.015 1.615 1.185 5.025 ;
        RECT 1.855 1.615 2.025 5.025 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 13.800 0.085 ;
        RECT 0.175 0.085 0.345 0.745 ;
        RECT 1.015 0.085 1.185 0.745 ;
        RECT 1.855 0.085 2.025 0.745 ;
        RECT 3.990 0.655 4.320 0.825 ;
        RECT 4.830 0.655 5.160 0.825 ;
        RECT 5.670 0.655 6.000 0.825 ;
        RECT 6.510 0.655 6.840 0.825 ;
        RECT 8.355 0.655 8.685 0.825 ;
        RECT 9.195 0.655 9.525 0.825 ;
        RECT 11.040 0.655 11.370 0.825 ;
        RECT 12.885 0.655 13.215 0.825 ;
        RECT 4.070 0.825 4.240 5.140 ;
        RECT 4.910 0.825 5.080 5.140 ;
        RECT 5.750 0.825 5.920 5.140 ;
        RECT 6.590 0.825 6.760 5.140 ;
        RECT 8.435 0.825 8.605 5.140 ;
        RECT 9.275 0.825 9.445 5.140 ;
        RECT 11.120 0.825 11.290 5.140 ;
        RECT 12.965 0.825 13.135 5.140 ;
        RECT 0.595 1.810 0.765 3.945 ;
        RECT 1.435 1.810 1.605 3.945 ;
        RECT 2.275 1.810 2.445 3.945 ;
        RECT 3.650 2.110 3.820 3.330 ;
        RECT 5.330 2.110 5.500 3.330 ;
        RECT 7.010 2.110 7.180 3.330 ;
        RECT 8.015 2.110 8.185 3.330 ;
        RECT 9.695 2.110 9.865 3.330 ;
        RECT 11.540 2.110 11.710 3.330 ;
        RECT 13.385 2.635 13.555 3.330 ;
        RECT 2.760 3.000 2.930 5.140 ;
        RECT 7.495 3.000 7.665 5.140 ;
        RECT 10.180 3.000 10.350 5.140 ;
        RECT 12.025 3.000 12.195 5.140 ;
        RECT 2.930 3.705 3.220 3.875 ;
        RECT 7.665 3.705 7.955 3.875 ;
        RECT 10.350 3.705 10.640 3.875 ;
        RECT 12.195 3.705 12.485 3.875 ;
        RECT 0.595 4.695 0.765 5.355 ;
        RECT 1.435 4.695 1.605 5.355 ;
        RECT 2.275 4.695 2.445 5.355 ;
        RECT 3.650 4.810 3.820 5.355 ;
        RECT 4.490 4.810 4.660 5.355 ;
        RECT 5.330 4.810 5.500 5.355 ;
        RECT 6.170 4.810 6.340 5.355 ;
        RECT 7.010 4.810 7.180 5.355 ;
        RECT 8.015 4.810 8.185 5.355 ;
        RECT 8.855 4.810 9.025 5.355 ;
        RECT 9.695 4.810 9.865 5.355 ;
        RECT 10.700 4.810 10.870 5.355 ;
        RECT 11.540 4.810 11.710 5.355 ;
        RECT 13.385 4.810 13.555 5.355 ;
        RECT 0.000 5.355 13.800 5.525 ;
  END
END fe_dcotrim4_1

END LIBRARY
