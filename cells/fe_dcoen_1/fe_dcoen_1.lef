VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

SITE fe_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END fe_dh

MACRO fe_dcoen_1
  CLASS CORE ;
  FOREIGN fe_dcoen_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fe_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.487500 ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.105 0.645 1.615 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.487500 ;
    PORT
      LAYER li1 ;
        RECT 0.735 3.825 1.295 4.335 ;
    END
  END EN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
        RECT 0.000 5.200 1.380 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.015 ;
        RECT 0.000 4.425 1.380 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.864500 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.255 0.355 0.935 ;
        RECT 0.355 0.765 1.295 0.935 ;
        RECT 0.815 0.935 1.295 1.785 ;
        RECT 0.605 1.785 1.295 1.955 ;
        RECT 0.605 1.955 0.775 3.485 ;
        RECT 0.085 3.485 0.775 3.655 ;
        RECT 0.085 3.655 0.565 4.675 ;
        RECT 0.185 4.675 0.355 5.185 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 1.025 0.085 1.195 0.570 ;
        RECT 0.185 2.150 0.355 3.290 ;
        RECT 1.025 2.150 1.195 3.290 ;
        RECT 1.025 4.870 1.195 5.355 ;
        RECT 0.000 5.355 1.380 5.525 ;
  END
END fe_dcoen_1

END LIBRARY
