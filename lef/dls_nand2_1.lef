VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO dls_nand2_1
  CLASS CORE ;
  FOREIGN dls_nand2_1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 2.210 1.105 2.755 1.280 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.455 1.105 1.625 1.615 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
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
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.350700 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.415 2.040 0.470 ;
        RECT 1.525 0.470 2.430 0.640 ;
        RECT 1.525 0.640 2.040 0.935 ;
        RECT 1.870 0.935 2.040 1.785 ;
        RECT 1.525 1.785 2.040 1.790 ;
        RECT 1.525 1.790 2.040 2.125 ;
        RECT 2.730 1.790 2.900 2.125 ;
        RECT 1.065 2.125 2.040 2.295 ;
        RECT 2.730 2.125 3.075 2.295 ;
        RECT 1.065 2.295 3.075 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.445 0.085 ;
        RECT 0.335 0.085 0.505 0.255 ;
        RECT 0.335 0.255 0.505 0.415 ;
        RECT 2.845 0.255 3.595 0.415 ;
        RECT 0.335 0.415 0.505 0.425 ;
        RECT 0.990 0.415 1.160 0.425 ;
        RECT 2.845 0.415 3.595 0.425 ;
        RECT 0.335 0.425 0.505 0.605 ;
        RECT 0.990 0.425 1.160 0.605 ;
        RECT 3.425 0.425 3.595 0.605 ;
        RECT 0.335 0.605 0.505 1.450 ;
        RECT 0.990 0.605 1.160 1.450 ;
        RECT 2.925 0.605 3.095 1.450 ;
        RECT 3.425 0.605 3.595 1.450 ;
        RECT 0.335 1.450 0.505 1.620 ;
        RECT 0.990 1.450 1.160 1.620 ;
        RECT 2.300 1.450 3.095 1.620 ;
        RECT 3.425 1.450 3.595 1.620 ;
        RECT 0.335 1.620 0.505 1.815 ;
        RECT 0.990 1.620 1.160 1.815 ;
        RECT 2.300 1.620 2.470 1.815 ;
        RECT 3.425 1.620 3.595 1.815 ;
        RECT 0.335 1.815 0.505 1.995 ;
        RECT 2.300 1.815 2.470 1.995 ;
        RECT 3.425 1.815 3.595 1.995 ;
        RECT 0.335 1.995 0.870 2.120 ;
        RECT 2.300 1.995 2.470 2.120 ;
        RECT 3.425 1.995 3.595 2.120 ;
        RECT 0.335 2.120 0.870 2.165 ;
        RECT 3.425 2.120 3.595 2.165 ;
        RECT 3.425 2.165 3.595 2.635 ;
        RECT 0.000 2.635 3.680 2.805 ;
  END
END dls_nand2_1
END LIBRARY
