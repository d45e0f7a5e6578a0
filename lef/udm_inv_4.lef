# written by udmgen from the description of udm_inv_4
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO udm_inv_4
  CLASS CORE ;
  FOREIGN udm_inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.975000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.995 0.435 1.325 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.097500 ;
    PORT
      LAYER li1 ;
        RECT 0.525 0.295 0.855 0.465 ;
        RECT 1.385 0.295 1.715 0.465 ;
        RECT 0.605 0.465 0.775 1.075 ;
        RECT 1.465 0.465 1.635 1.075 ;
        RECT 0.605 1.075 2.495 1.245 ;
        RECT 0.605 1.245 0.775 1.575 ;
        RECT 1.465 1.245 1.635 1.575 ;
        RECT 2.325 1.245 2.495 1.575 ;
        RECT 0.525 1.575 0.855 2.425 ;
        RECT 1.385 1.575 1.715 2.425 ;
        RECT 2.245 1.575 2.575 2.425 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.760 0.085 ;
      RECT 0.175 0.085 0.345 0.545 ;
      RECT 1.035 0.085 1.205 0.545 ;
      RECT 0.175 1.495 0.345 2.635 ;
      RECT 1.035 1.495 1.205 2.635 ;
      RECT 1.895 1.495 2.065 2.635 ;
      RECT 0.000 2.635 2.760 2.805 ;
  END
END udm_inv_4
END LIBRARY
