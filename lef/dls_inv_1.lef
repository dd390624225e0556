VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO dls_inv_1
  CLASS CORE ;
  FOREIGN dls_inv_1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.535 0.765 1.865 1.275 ;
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
    ANTENNADIFFAREA 0.231000 ;
    PORT
      LAYER li1 ;
        RECT 1.195 0.415 1.365 0.425 ;
        RECT 1.195 0.425 1.845 0.595 ;
        RECT 1.195 0.595 1.365 1.445 ;
        RECT 1.195 1.445 1.815 1.615 ;
        RECT 1.525 1.615 1.815 2.125 ;
        RECT 1.065 2.125 2.155 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.845 0.085 ;
        RECT 0.335 0.085 0.505 0.255 ;
        RECT 0.335 0.255 0.505 0.415 ;
        RECT 2.015 0.255 2.675 0.415 ;
        RECT 0.335 0.415 0.505 0.425 ;
        RECT 0.765 0.415 0.935 0.425 ;
        RECT 2.015 0.415 2.675 0.425 ;
        RECT 0.335 0.425 0.505 0.605 ;
        RECT 0.765 0.425 0.935 0.605 ;
        RECT 2.505 0.425 2.675 0.605 ;
        RECT 0.335 0.605 0.505 1.445 ;
        RECT 0.765 0.605 0.935 1.445 ;
        RECT 2.095 0.605 2.265 1.445 ;
        RECT 2.505 0.605 2.675 1.445 ;
        RECT 0.335 1.445 0.505 1.615 ;
        RECT 0.765 1.445 0.935 1.615 ;
        RECT 2.075 1.445 2.265 1.615 ;
        RECT 2.505 1.445 2.675 1.615 ;
        RECT 0.335 1.615 0.505 1.795 ;
        RECT 0.765 1.615 0.935 1.795 ;
        RECT 2.075 1.615 2.245 1.795 ;
        RECT 2.505 1.615 2.675 1.795 ;
        RECT 0.335 1.795 0.505 1.935 ;
        RECT 2.075 1.795 2.245 1.935 ;
        RECT 2.505 1.795 2.675 1.935 ;
        RECT 0.335 1.935 0.505 1.975 ;
        RECT 2.505 1.935 2.675 1.975 ;
        RECT 0.335 1.975 0.870 2.145 ;
        RECT 2.505 1.975 2.675 2.145 ;
        RECT 2.505 2.145 2.675 2.635 ;
        RECT 0.000 2.635 2.760 2.805 ;
  END
END dls_inv_1
END LIBRARY
