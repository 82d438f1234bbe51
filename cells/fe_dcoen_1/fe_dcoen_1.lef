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
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE fe_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.399000 ;
    PORT
      LAYER li1 ;
        RECT 1.175 1.105 1.755 1.615 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.399000 ;
    PORT
      LAYER li1 ;
        RECT 0.085 3.825 0.665 4.335 ;
    END
  END EN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.015 ;
        RECT 0.000 4.425 1.840 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.705200 ;
    PORT
      LAYER li1 ;
        RECT 1.255 0.415 1.425 0.745 ;
        RECT 0.835 0.575 1.255 0.745 ;
        RECT 0.835 0.745 1.005 4.695 ;
        RECT 0.085 1.105 0.835 1.615 ;
        RECT 1.005 3.825 1.755 4.335 ;
        RECT 0.835 4.695 1.255 4.865 ;
        RECT 1.255 4.695 1.425 5.025 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.415 0.085 0.585 0.825 ;
        RECT 0.415 1.810 0.585 3.630 ;
        RECT 1.255 1.810 1.425 3.630 ;
        RECT 0.415 4.615 0.585 5.355 ;
        RECT 0.000 5.355 1.840 5.525 ;
  END
END fe_dcoen_1

END LIBRARY
