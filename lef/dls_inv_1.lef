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
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.222000 ;
    PORT
      LAYER li1 ;
        RECT 1.945 0.765 2.275 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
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
        RECT -0.190 1.305 3.410 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.253800 ;
    PORT
      LAYER li1 ;
        RECT 1.605 0.415 1.775 0.425 ;
        RECT 1.605 0.425 2.255 0.595 ;
        RECT 1.605 0.595 1.775 1.445 ;
        RECT 1.525 1.445 1.855 2.125 ;
        RECT 1.065 2.125 1.855 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.335 0.085 0.505 0.255 ;
        RECT 0.335 0.255 0.505 0.415 ;
        RECT 2.470 0.255 3.135 0.415 ;
        RECT 0.335 0.415 0.505 0.425 ;
        RECT 0.765 0.415 0.935 0.425 ;
        RECT 2.470 0.415 3.135 0.425 ;
        RECT 0.335 0.425 0.505 0.605 ;
        RECT 0.765 0.425 0.935 0.605 ;
        RECT 2.965 0.425 3.135 0.605 ;
        RECT 0.335 0.605 0.505 1.445 ;
        RECT 0.765 0.605 0.935 1.445 ;
        RECT 2.550 0.605 2.720 1.445 ;
        RECT 2.965 0.605 3.135 1.445 ;
        RECT 0.335 1.445 0.505 1.615 ;
        RECT 0.765 1.445 0.935 1.615 ;
        RECT 2.115 1.445 2.720 1.615 ;
        RECT 2.965 1.445 3.135 1.615 ;
        RECT 0.335 1.615 0.505 1.795 ;
        RECT 0.765 1.615 0.935 1.795 ;
        RECT 2.115 1.615 2.285 1.795 ;
        RECT 2.965 1.615 3.135 1.795 ;
        RECT 0.335 1.795 0.505 1.975 ;
        RECT 2.115 1.795 2.285 1.975 ;
        RECT 2.965 1.795 3.135 1.975 ;
        RECT 0.335 1.975 0.870 2.145 ;
        RECT 2.965 1.975 3.135 2.145 ;
        RECT 2.965 2.145 3.135 2.635 ;
        RECT 0.000 2.635 3.220 2.805 ;
  END
END dls_inv_1
END LIBRARY
