VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE fe_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END fe_dh

MACRO fe_dcdlnand_1
  CLASS CORE ;
  FOREIGN fe_dcdlnand_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fe_dh ;
  PIN FO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.395800 ;
    PORT
      LAYER li1 ;
        RECT 3.145 0.255 3.565 0.425 ;
        RECT 3.565 0.255 3.735 0.590 ;
        RECT 3.145 0.425 3.315 1.785 ;
        RECT 2.725 1.785 3.735 1.955 ;
        RECT 3.145 1.955 3.315 2.380 ;
    END
  END FO
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.399000 ;
    PORT
      LAYER li1 ;
        RECT 1.585 1.105 2.095 1.615 ;
    END
  END IN
  PIN RI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.199500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 3.825 0.655 4.335 ;
    END
  END RI
  PIN RO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.395800 ;
    PORT
      LAYER li1 ;
        RECT 3.145 3.060 3.315 3.485 ;
        RECT 2.725 3.485 3.735 3.655 ;
        RECT 3.145 3.655 3.315 5.015 ;
        RECT 3.565 4.850 3.735 5.185 ;
        RECT 3.145 5.015 3.565 5.185 ;
    END
  END RO
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.525000 ;
    PORT
      LAYER li1 ;
        RECT 0.565 1.105 1.075 1.615 ;
    END
  END S
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
        RECT 0.000 5.200 4.140 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.015 ;
        RECT 0.000 4.425 4.140 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.825 0.085 0.995 0.590 ;
        RECT 2.725 0.085 2.895 0.590 ;
        RECT 1.245 0.255 1.665 0.425 ;
        RECT 1.665 0.255 1.835 0.590 ;
        RECT 0.225 0.300 0.395 2.420 ;
        RECT 1.245 0.425 1.415 2.370 ;
        RECT 1.415 0.765 2.725 0.935 ;
        RECT 2.725 0.765 2.895 1.105 ;
        RECT 2.645 1.105 2.975 1.275 ;
        RECT 2.085 2.125 2.255 4.165 ;
        RECT 0.825 2.150 0.995 2.805 ;
        RECT 1.665 2.150 1.835 2.805 ;
        RECT 2.725 2.150 2.895 3.290 ;
        RECT 3.565 2.150 3.735 3.290 ;
        RECT 0.405 2.635 0.575 3.290 ;
        RECT 1.245 2.635 1.415 3.290 ;
        RECT 0.825 3.070 0.995 5.015 ;
        RECT 1.665 3.070 1.835 5.015 ;
        RECT 2.005 4.165 2.335 4.335 ;
        RECT 2.645 4.165 2.975 4.335 ;
        RECT 3.485 4.165 3.815 4.335 ;
        RECT 2.725 4.335 2.895 4.675 ;
        RECT 3.565 4.335 3.735 4.675 ;
        RECT 1.835 4.505 2.725 4.675 ;
        RECT 0.405 4.850 0.575 5.015 ;
        RECT 2.085 4.850 2.255 5.185 ;
        RECT 1.245 4.850 1.415 5.355 ;
        RECT 2.725 4.850 2.895 5.355 ;
        RECT 0.405 5.015 0.995 5.185 ;
        RECT 1.665 5.015 2.085 5.185 ;
        RECT 0.000 5.355 4.140 5.525 ;
      LAYER met1 ;
        RECT 0.165 2.095 2.315 2.325 ;
        RECT 3.505 4.475 3.795 5.045 ;
        RECT 0.765 4.815 3.505 5.045 ;
  END
END fe_dcdlnand_1

END LIBRARY
