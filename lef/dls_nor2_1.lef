VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO dls_nor2_1
  CLASS CORE ;
  FOREIGN dls_nor2_1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 2.255 1.330 2.425 2.125 ;
        RECT 2.255 2.125 2.615 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.156000 ;
    PORT
      LAYER li1 ;
        RECT 2.735 1.105 2.905 1.660 ;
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
    ANTENNADIFFAREA 0.274350 ;
    PORT
      LAYER li1 ;
        RECT 2.495 0.390 2.665 0.425 ;
        RECT 1.915 0.425 2.085 0.470 ;
        RECT 2.495 0.425 2.665 0.470 ;
        RECT 1.915 0.470 2.665 0.600 ;
        RECT 1.075 0.600 1.245 0.640 ;
        RECT 1.915 0.600 2.665 0.640 ;
        RECT 1.075 0.640 1.245 0.720 ;
        RECT 1.915 0.640 2.085 0.720 ;
        RECT 2.495 0.640 2.665 0.720 ;
        RECT 1.075 0.720 1.245 0.930 ;
        RECT 1.915 0.720 2.085 0.930 ;
        RECT 1.065 0.930 2.085 1.275 ;
        RECT 1.915 1.275 2.085 2.125 ;
        RECT 1.065 2.125 2.085 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.825 0.085 ;
        RECT 0.085 0.085 0.255 0.255 ;
        RECT 0.085 0.255 0.255 0.425 ;
        RECT 0.620 0.255 1.700 0.425 ;
        RECT 2.995 0.255 3.595 0.425 ;
        RECT 0.085 0.425 0.255 0.605 ;
        RECT 0.620 0.425 0.790 0.605 ;
        RECT 1.530 0.425 1.700 0.605 ;
        RECT 3.425 0.425 3.595 0.605 ;
        RECT 0.085 0.605 0.255 0.760 ;
        RECT 0.620 0.605 0.790 0.760 ;
        RECT 1.530 0.605 1.700 0.760 ;
        RECT 3.075 0.605 3.245 0.760 ;
        RECT 3.425 0.605 3.595 0.760 ;
        RECT 0.085 0.760 0.255 1.595 ;
        RECT 0.620 0.760 0.790 1.595 ;
        RECT 3.075 0.760 3.245 1.595 ;
        RECT 3.425 0.760 3.595 1.595 ;
        RECT 0.085 1.595 0.255 1.765 ;
        RECT 0.540 1.595 0.870 1.765 ;
        RECT 3.075 1.595 3.245 1.765 ;
        RECT 3.425 1.595 3.595 1.765 ;
        RECT 0.085 1.765 0.255 2.005 ;
        RECT 3.075 1.765 3.245 2.005 ;
        RECT 3.425 1.765 3.595 2.005 ;
        RECT 0.085 2.005 0.255 2.025 ;
        RECT 2.810 2.005 3.245 2.025 ;
        RECT 3.425 2.005 3.595 2.025 ;
        RECT 0.085 2.025 0.870 2.175 ;
        RECT 2.810 2.025 3.245 2.175 ;
        RECT 3.425 2.025 3.595 2.175 ;
        RECT 0.085 2.175 0.870 2.195 ;
        RECT 3.425 2.175 3.595 2.195 ;
        RECT 3.425 2.195 3.595 2.635 ;
        RECT 0.000 2.635 3.680 2.805 ;
  END
END dls_nor2_1
END LIBRARY
