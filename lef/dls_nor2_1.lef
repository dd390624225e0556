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
    ANTENNAGATEAREA 0.172200 ;
    PORT
      LAYER li1 ;
        RECT 2.240 1.285 2.410 1.785 ;
        RECT 2.240 1.785 2.615 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.172200 ;
    PORT
      LAYER li1 ;
        RECT 2.720 1.105 2.890 1.615 ;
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
    ANTENNADIFFAREA 0.438900 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.390 2.070 0.470 ;
        RECT 2.530 0.390 2.700 0.470 ;
        RECT 1.525 0.470 2.700 0.640 ;
        RECT 1.525 0.640 2.070 0.720 ;
        RECT 2.530 0.640 2.700 0.720 ;
        RECT 1.525 0.720 2.070 2.125 ;
        RECT 1.065 2.125 2.070 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.810 0.085 ;
        RECT 0.085 0.085 0.255 0.255 ;
        RECT 0.085 0.255 0.255 0.390 ;
        RECT 2.980 0.255 3.595 0.390 ;
        RECT 0.085 0.390 0.255 0.425 ;
        RECT 0.710 0.390 0.880 0.425 ;
        RECT 1.150 0.390 1.320 0.425 ;
        RECT 2.980 0.390 3.595 0.425 ;
        RECT 0.085 0.425 0.255 0.470 ;
        RECT 0.710 0.425 0.880 0.470 ;
        RECT 1.150 0.425 1.320 0.470 ;
        RECT 3.425 0.425 3.595 0.470 ;
        RECT 0.085 0.470 0.255 0.605 ;
        RECT 0.710 0.470 0.880 0.605 ;
        RECT 1.050 0.470 1.320 0.605 ;
        RECT 3.425 0.470 3.595 0.605 ;
        RECT 0.085 0.605 0.255 0.720 ;
        RECT 0.710 0.605 0.880 0.720 ;
        RECT 1.050 0.605 1.320 0.720 ;
        RECT 3.060 0.605 3.230 0.720 ;
        RECT 3.425 0.605 3.595 0.720 ;
        RECT 0.085 0.720 0.255 1.040 ;
        RECT 0.710 0.720 0.880 1.040 ;
        RECT 1.050 0.720 1.220 1.040 ;
        RECT 3.060 0.720 3.230 1.040 ;
        RECT 3.425 0.720 3.595 1.040 ;
        RECT 0.085 1.040 0.255 1.210 ;
        RECT 0.425 1.040 0.880 1.210 ;
        RECT 1.050 1.040 1.220 1.210 ;
        RECT 3.060 1.040 3.230 1.210 ;
        RECT 3.425 1.040 3.595 1.210 ;
        RECT 0.085 1.210 0.255 1.550 ;
        RECT 1.050 1.210 1.220 1.550 ;
        RECT 3.060 1.210 3.230 1.550 ;
        RECT 3.425 1.210 3.595 1.550 ;
        RECT 0.085 1.550 0.255 1.720 ;
        RECT 0.910 1.550 1.240 1.720 ;
        RECT 3.060 1.550 3.230 1.720 ;
        RECT 3.425 1.550 3.595 1.720 ;
        RECT 0.085 1.720 0.255 1.980 ;
        RECT 3.060 1.720 3.230 1.980 ;
        RECT 3.425 1.720 3.595 1.980 ;
        RECT 0.085 1.980 0.870 2.035 ;
        RECT 3.060 1.980 3.230 2.035 ;
        RECT 3.425 1.980 3.595 2.035 ;
        RECT 0.085 2.035 0.870 2.150 ;
        RECT 2.795 2.035 3.230 2.150 ;
        RECT 3.425 2.035 3.595 2.150 ;
        RECT 2.795 2.150 3.230 2.205 ;
        RECT 3.425 2.150 3.595 2.205 ;
        RECT 3.425 2.205 3.595 2.635 ;
        RECT 0.000 2.635 3.680 2.805 ;
  END
END dls_nor2_1
END LIBRARY
