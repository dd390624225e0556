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
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.222000 ;
    PORT
      LAYER li1 ;
        RECT 2.980 1.330 3.150 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.222000 ;
    PORT
      LAYER li1 ;
        RECT 3.460 1.105 3.630 1.660 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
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
        RECT -0.190 1.305 4.790 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.260100 ;
    PORT
      LAYER li1 ;
        RECT 3.020 0.390 3.190 0.425 ;
        RECT 2.640 0.425 2.810 0.470 ;
        RECT 3.020 0.425 3.190 0.470 ;
        RECT 2.640 0.470 3.190 0.600 ;
        RECT 1.460 0.600 1.630 0.640 ;
        RECT 2.640 0.600 3.190 0.640 ;
        RECT 1.460 0.640 1.630 0.720 ;
        RECT 2.640 0.640 2.810 0.720 ;
        RECT 3.020 0.640 3.190 0.720 ;
        RECT 1.460 0.720 1.630 0.930 ;
        RECT 2.640 0.720 2.810 0.930 ;
        RECT 1.065 0.930 2.810 1.275 ;
        RECT 2.640 1.275 2.810 2.125 ;
        RECT 1.065 2.125 2.810 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.365 0.085 ;
        RECT 0.085 0.085 0.255 0.255 ;
        RECT 0.085 0.255 0.255 0.425 ;
        RECT 0.620 0.255 2.470 0.425 ;
        RECT 3.720 0.255 4.515 0.425 ;
        RECT 0.085 0.425 0.255 0.605 ;
        RECT 0.620 0.425 0.790 0.605 ;
        RECT 2.300 0.425 2.470 0.605 ;
        RECT 4.345 0.425 4.515 0.605 ;
        RECT 0.085 0.605 0.255 0.760 ;
        RECT 0.620 0.605 0.790 0.760 ;
        RECT 2.300 0.605 2.470 0.760 ;
        RECT 3.800 0.605 3.970 0.760 ;
        RECT 4.345 0.605 4.515 0.760 ;
        RECT 0.085 0.760 0.255 1.595 ;
        RECT 0.620 0.760 0.790 1.595 ;
        RECT 3.800 0.760 3.970 1.595 ;
        RECT 4.345 0.760 4.515 1.595 ;
        RECT 0.085 1.595 0.255 1.765 ;
        RECT 0.540 1.595 0.870 1.765 ;
        RECT 3.800 1.595 3.970 1.765 ;
        RECT 4.345 1.595 4.515 1.765 ;
        RECT 0.085 1.765 0.255 1.980 ;
        RECT 3.800 1.765 3.970 1.980 ;
        RECT 4.345 1.765 4.515 1.980 ;
        RECT 0.085 1.980 0.255 2.025 ;
        RECT 3.535 1.980 3.970 2.025 ;
        RECT 4.345 1.980 4.515 2.025 ;
        RECT 0.085 2.025 0.870 2.150 ;
        RECT 3.535 2.025 3.970 2.150 ;
        RECT 4.345 2.025 4.515 2.150 ;
        RECT 0.085 2.150 0.870 2.195 ;
        RECT 4.345 2.150 4.515 2.195 ;
        RECT 4.345 2.195 4.515 2.635 ;
        RECT 0.000 2.635 4.600 2.805 ;
  END
END dls_nor2_1
END LIBRARY
