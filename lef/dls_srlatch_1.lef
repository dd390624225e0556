VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO dls_srlatch_1
  CLASS CORE ;
  FOREIGN dls_srlatch_1 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.256600 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.425 2.000 0.470 ;
        RECT 1.525 0.470 2.480 0.640 ;
        RECT 1.525 0.640 2.000 0.755 ;
        RECT 1.525 0.755 1.840 0.935 ;
        RECT 1.670 0.935 1.840 1.785 ;
        RECT 1.525 1.785 1.840 1.790 ;
        RECT 1.525 1.790 1.840 2.295 ;
        RECT 2.440 1.790 2.610 2.295 ;
        RECT 1.375 2.295 2.610 2.465 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.251300 ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.415 5.680 0.470 ;
        RECT 5.205 0.470 6.160 0.640 ;
        RECT 5.205 0.640 5.680 0.745 ;
        RECT 5.205 0.745 5.520 0.935 ;
        RECT 5.350 0.935 5.520 1.785 ;
        RECT 5.205 1.785 5.520 1.790 ;
        RECT 5.205 1.790 5.520 2.295 ;
        RECT 6.120 1.790 6.290 2.295 ;
        RECT 5.055 2.295 6.290 2.465 ;
    END
  END Q_N
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.148500 ;
    PORT
      LAYER li1 ;
        RECT 5.690 1.105 6.575 1.280 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.152000 ;
    PORT
      LAYER li1 ;
        RECT 2.010 1.105 2.895 1.280 ;
    END
  END SET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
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
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.815 0.085 ;
        RECT 3.680 -0.085 6.495 0.085 ;
        RECT 0.335 0.085 0.505 0.255 ;
        RECT 4.015 0.085 4.185 0.255 ;
        RECT 0.335 0.255 0.505 0.415 ;
        RECT 2.985 0.255 3.595 0.415 ;
        RECT 4.015 0.255 4.185 0.415 ;
        RECT 6.665 0.255 7.275 0.415 ;
        RECT 0.335 0.415 0.505 0.425 ;
        RECT 2.985 0.415 3.595 0.425 ;
        RECT 4.015 0.415 4.185 0.425 ;
        RECT 4.670 0.415 4.840 0.425 ;
        RECT 6.665 0.415 7.275 0.425 ;
        RECT 0.335 0.425 0.505 0.605 ;
        RECT 0.990 0.425 1.160 0.605 ;
        RECT 3.425 0.425 3.595 0.605 ;
        RECT 4.015 0.425 4.185 0.605 ;
        RECT 4.670 0.425 4.840 0.605 ;
        RECT 7.105 0.425 7.275 0.605 ;
        RECT 0.335 0.605 0.505 1.105 ;
        RECT 0.990 0.605 1.160 1.105 ;
        RECT 3.065 0.605 3.235 1.105 ;
        RECT 3.425 0.605 3.595 1.105 ;
        RECT 4.015 0.605 4.185 1.105 ;
        RECT 4.670 0.605 4.840 1.105 ;
        RECT 6.745 0.605 6.915 1.105 ;
        RECT 7.105 0.605 7.275 1.105 ;
        RECT 0.335 1.105 0.505 1.450 ;
        RECT 0.990 1.105 1.160 1.450 ;
        RECT 1.330 1.105 1.500 1.450 ;
        RECT 3.065 1.105 3.235 1.450 ;
        RECT 3.425 1.105 3.595 1.450 ;
        RECT 4.015 1.105 4.185 1.450 ;
        RECT 4.670 1.105 4.840 1.450 ;
        RECT 5.010 1.105 5.180 1.450 ;
        RECT 6.745 1.105 6.915 1.450 ;
        RECT 7.105 1.105 7.275 1.450 ;
        RECT 0.335 1.450 0.505 1.615 ;
        RECT 0.990 1.450 1.160 1.615 ;
        RECT 1.330 1.450 1.500 1.615 ;
        RECT 2.010 1.450 3.235 1.615 ;
        RECT 3.425 1.450 3.595 1.615 ;
        RECT 4.015 1.450 4.185 1.615 ;
        RECT 4.670 1.450 4.840 1.615 ;
        RECT 5.010 1.450 5.180 1.615 ;
        RECT 5.690 1.450 6.915 1.615 ;
        RECT 7.105 1.450 7.275 1.615 ;
        RECT 0.335 1.615 0.505 1.620 ;
        RECT 0.990 1.615 1.160 1.620 ;
        RECT 2.010 1.615 3.235 1.620 ;
        RECT 3.425 1.615 3.595 1.620 ;
        RECT 4.015 1.615 4.185 1.620 ;
        RECT 4.670 1.615 4.840 1.620 ;
        RECT 5.690 1.615 6.915 1.620 ;
        RECT 7.105 1.615 7.275 1.620 ;
        RECT 0.335 1.620 0.505 2.010 ;
        RECT 0.990 1.620 1.160 2.010 ;
        RECT 2.010 1.620 2.180 2.010 ;
        RECT 2.870 1.620 3.040 2.010 ;
        RECT 3.425 1.620 3.595 2.010 ;
        RECT 4.015 1.620 4.185 2.010 ;
        RECT 4.670 1.620 4.840 2.010 ;
        RECT 5.690 1.620 5.860 2.010 ;
        RECT 6.550 1.620 6.720 2.010 ;
        RECT 7.105 1.620 7.275 2.010 ;
        RECT 0.335 2.010 0.505 2.120 ;
        RECT 2.010 2.010 2.180 2.120 ;
        RECT 2.870 2.010 3.040 2.120 ;
        RECT 3.425 2.010 3.595 2.120 ;
        RECT 4.015 2.010 4.185 2.120 ;
        RECT 5.690 2.010 5.860 2.120 ;
        RECT 6.550 2.010 6.720 2.120 ;
        RECT 7.105 2.010 7.275 2.120 ;
        RECT 0.335 2.120 0.505 2.190 ;
        RECT 3.425 2.120 3.595 2.190 ;
        RECT 4.015 2.120 4.185 2.190 ;
        RECT 7.105 2.120 7.275 2.190 ;
        RECT 0.335 2.190 0.870 2.360 ;
        RECT 3.425 2.190 3.595 2.360 ;
        RECT 4.015 2.190 4.550 2.360 ;
        RECT 7.105 2.190 7.275 2.360 ;
        RECT 3.425 2.360 3.595 2.635 ;
        RECT 7.105 2.360 7.275 2.635 ;
        RECT 0.000 2.635 7.360 2.805 ;
      LAYER met1 ;
        RECT 5.145 0.735 5.435 0.780 ;
        RECT 1.345 0.780 5.435 0.920 ;
        RECT 1.345 0.920 1.485 0.965 ;
        RECT 5.145 0.920 5.435 0.965 ;
        RECT 1.345 0.965 1.485 1.215 ;
        RECT 1.300 1.215 1.530 1.505 ;
        RECT 4.980 1.215 5.210 1.505 ;
        RECT 5.025 1.505 5.165 1.755 ;
        RECT 1.465 1.755 1.755 1.800 ;
        RECT 5.025 1.755 5.165 1.800 ;
        RECT 1.465 1.800 5.165 1.940 ;
        RECT 1.465 1.940 1.755 1.985 ;
  END
END dls_srlatch_1
END LIBRARY
