VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE fe_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END fe_dh

MACRO fe_tdcbin_1
  CLASS CORE ;
  FOREIGN fe_tdcbin_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fe_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 3.450 3.825 3.960 4.335 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.201000 ;
    PORT
      LAYER li1 ;
        RECT 0.535 1.105 1.045 1.615 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.218400 ;
    PORT
      LAYER li1 ;
        RECT 4.640 0.300 4.810 2.460 ;
        RECT 4.140 1.105 4.640 1.615 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 1.015 ;
        RECT 0.000 4.425 5.060 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.250 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.569925 ;
    PORT
      LAYER li1 ;
        RECT 1.215 0.300 1.385 2.475 ;
        RECT 0.535 0.765 1.215 0.935 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.795 0.085 0.965 0.570 ;
        RECT 2.790 0.085 2.960 0.610 ;
        RECT 4.220 0.085 4.390 0.610 ;
        RECT 1.870 0.300 2.040 0.630 ;
        RECT 3.210 0.300 3.590 0.630 ;
        RECT 3.800 0.300 3.970 2.460 ;
        RECT 2.290 0.440 2.460 1.015 ;
        RECT 3.420 0.630 3.590 2.130 ;
        RECT 1.870 0.845 2.290 1.015 ;
        RECT 2.920 0.845 3.250 1.015 ;
        RECT 1.870 1.015 2.040 1.745 ;
        RECT 1.580 1.745 2.040 1.915 ;
        RECT 2.500 1.745 3.420 1.915 ;
        RECT 0.795 1.810 0.965 3.310 ;
        RECT 3.210 2.130 3.590 2.460 ;
        RECT 4.220 2.130 4.390 2.805 ;
        RECT 1.870 2.140 2.040 2.525 ;
        RECT 2.790 2.195 2.960 2.805 ;
        RECT 3.530 2.635 3.700 3.310 ;
        RECT 2.290 2.915 2.460 3.245 ;
        RECT 1.870 2.915 2.040 3.300 ;
        RECT 0.165 2.980 0.545 3.310 ;
        RECT 3.110 2.980 3.280 5.140 ;
        RECT 2.460 3.075 2.750 3.245 ;
        RECT 2.580 3.245 2.750 3.525 ;
        RECT 0.165 3.310 0.335 4.810 ;
        RECT 1.870 3.525 2.330 3.695 ;
        RECT 2.500 3.525 2.830 3.695 ;
        RECT 0.505 3.610 0.835 3.780 ;
        RECT 4.350 3.610 4.680 3.780 ;
        RECT 1.870 3.695 2.040 4.085 ;
        RECT 1.870 4.085 3.110 4.255 ;
        RECT 1.870 4.255 2.040 4.595 ;
        RECT 0.335 4.425 1.255 4.595 ;
        RECT 1.580 4.425 1.870 4.595 ;
        RECT 2.290 4.425 2.830 4.595 ;
        RECT 3.280 4.505 4.260 4.675 ;
        RECT 2.290 4.595 2.460 5.140 ;
        RECT 0.165 4.810 0.545 5.140 ;
        RECT 1.870 4.810 2.040 5.140 ;
        RECT 0.795 4.830 0.965 5.355 ;
        RECT 3.530 4.870 3.700 5.355 ;
        RECT 0.000 5.355 5.060 5.525 ;
      LAYER met1 ;
        RECT 2.260 0.380 2.490 0.440 ;
        RECT 1.810 0.380 2.100 0.610 ;
        RECT 3.770 0.380 4.000 0.670 ;
        RECT 2.260 0.440 3.770 0.580 ;
        RECT 2.260 0.580 2.490 0.670 ;
        RECT 1.885 0.610 2.025 2.110 ;
        RECT 2.940 0.815 3.230 1.045 ;
        RECT 3.015 1.045 3.155 1.900 ;
        RECT 2.025 1.760 3.015 1.900 ;
        RECT 1.810 2.110 2.100 2.340 ;
        RECT 1.810 3.100 2.100 3.330 ;
        RECT 1.885 3.330 2.025 3.470 ;
        RECT 0.600 3.470 4.370 3.580 ;
        RECT 4.370 3.470 4.585 3.580 ;
        RECT 0.525 3.580 4.370 3.610 ;
        RECT 4.370 3.580 4.660 3.810 ;
        RECT 0.525 3.610 0.815 3.810 ;
        RECT 1.885 3.610 2.025 4.830 ;
        RECT 1.810 4.830 2.100 5.060 ;
  END
END fe_tdcbin_1

END LIBRARY
