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
    ANTENNADIFFAREA 0.356000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.425 2.040 0.470 ;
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
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.350700 ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.415 5.720 0.470 ;
        RECT 5.205 0.470 6.110 0.640 ;
        RECT 5.205 0.640 5.720 0.935 ;
        RECT 5.550 0.935 5.720 1.785 ;
        RECT 5.205 1.785 5.720 1.790 ;
        RECT 5.205 1.790 5.720 2.125 ;
        RECT 6.410 1.790 6.580 2.125 ;
        RECT 4.745 2.125 5.720 2.295 ;
        RECT 6.410 2.125 6.755 2.295 ;
        RECT 4.745 2.295 6.755 2.465 ;
    END
  END Q_N
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 5.890 1.105 6.435 1.280 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.129000 ;
    PORT
      LAYER li1 ;
        RECT 2.210 1.105 2.755 1.280 ;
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
        RECT 0.000 -0.085 2.445 0.085 ;
        RECT 3.680 -0.085 6.125 0.085 ;
        RECT 0.335 0.085 0.505 0.255 ;
        RECT 4.015 0.085 4.185 0.255 ;
        RECT 0.335 0.255 0.505 0.415 ;
        RECT 2.845 0.255 3.595 0.415 ;
        RECT 4.015 0.255 4.185 0.415 ;
        RECT 6.525 0.255 7.275 0.415 ;
        RECT 0.335 0.415 0.505 0.425 ;
        RECT 2.845 0.415 3.595 0.425 ;
        RECT 4.015 0.415 4.185 0.425 ;
        RECT 4.670 0.415 4.840 0.425 ;
        RECT 6.525 0.415 7.275 0.425 ;
        RECT 0.335 0.425 0.505 0.605 ;
        RECT 0.990 0.425 1.160 0.605 ;
        RECT 3.425 0.425 3.595 0.605 ;
        RECT 4.015 0.425 4.185 0.605 ;
        RECT 4.670 0.425 4.840 0.605 ;
        RECT 7.105 0.425 7.275 0.605 ;
        RECT 0.335 0.605 0.505 1.105 ;
        RECT 0.990 0.605 1.160 1.105 ;
        RECT 2.925 0.605 3.095 1.105 ;
        RECT 3.425 0.605 3.595 1.105 ;
        RECT 4.015 0.605 4.185 1.105 ;
        RECT 4.670 0.605 4.840 1.105 ;
        RECT 6.605 0.605 6.775 1.105 ;
        RECT 7.105 0.605 7.275 1.105 ;
        RECT 0.335 1.105 0.505 1.450 ;
        RECT 0.990 1.105 1.160 1.450 ;
        RECT 1.455 1.105 1.625 1.450 ;
        RECT 2.925 1.105 3.095 1.450 ;
        RECT 3.425 1.105 3.595 1.450 ;
        RECT 4.015 1.105 4.185 1.450 ;
        RECT 4.670 1.105 4.840 1.450 ;
        RECT 5.135 1.105 5.305 1.450 ;
        RECT 6.605 1.105 6.775 1.450 ;
        RECT 7.105 1.105 7.275 1.450 ;
        RECT 0.335 1.450 0.505 1.615 ;
        RECT 0.990 1.450 1.160 1.615 ;
        RECT 1.455 1.450 1.625 1.615 ;
        RECT 2.300 1.450 3.095 1.615 ;
        RECT 3.425 1.450 3.595 1.615 ;
        RECT 4.015 1.450 4.185 1.615 ;
        RECT 4.670 1.450 4.840 1.615 ;
        RECT 5.135 1.450 5.305 1.615 ;
        RECT 5.980 1.450 6.775 1.615 ;
        RECT 7.105 1.450 7.275 1.615 ;
        RECT 0.335 1.615 0.505 1.620 ;
        RECT 0.990 1.615 1.160 1.620 ;
        RECT 2.300 1.615 3.095 1.620 ;
        RECT 3.425 1.615 3.595 1.620 ;
        RECT 4.015 1.615 4.185 1.620 ;
        RECT 4.670 1.615 4.840 1.620 ;
        RECT 5.980 1.615 6.775 1.620 ;
        RECT 7.105 1.615 7.275 1.620 ;
        RECT 0.335 1.620 0.505 1.815 ;
        RECT 0.990 1.620 1.160 1.815 ;
        RECT 2.300 1.620 2.470 1.815 ;
        RECT 3.425 1.620 3.595 1.815 ;
        RECT 4.015 1.620 4.185 1.815 ;
        RECT 4.670 1.620 4.840 1.815 ;
        RECT 5.980 1.620 6.150 1.815 ;
        RECT 7.105 1.620 7.275 1.815 ;
        RECT 0.335 1.815 0.505 1.995 ;
        RECT 2.300 1.815 2.470 1.995 ;
        RECT 3.425 1.815 3.595 1.995 ;
        RECT 4.015 1.815 4.185 1.995 ;
        RECT 5.980 1.815 6.150 1.995 ;
        RECT 7.105 1.815 7.275 1.995 ;
        RECT 0.335 1.995 0.870 2.120 ;
        RECT 2.300 1.995 2.470 2.120 ;
        RECT 3.425 1.995 3.595 2.120 ;
        RECT 4.015 1.995 4.550 2.120 ;
        RECT 5.980 1.995 6.150 2.120 ;
        RECT 7.105 1.995 7.275 2.120 ;
        RECT 0.335 2.120 0.870 2.165 ;
        RECT 3.425 2.120 3.595 2.165 ;
        RECT 4.015 2.120 4.550 2.165 ;
        RECT 7.105 2.120 7.275 2.165 ;
        RECT 3.425 2.165 3.595 2.635 ;
        RECT 7.105 2.165 7.275 2.635 ;
        RECT 0.000 2.635 7.360 2.805 ;
      LAYER met1 ;
        RECT 5.145 0.735 5.435 0.780 ;
        RECT 1.470 0.780 5.435 0.920 ;
        RECT 1.470 0.920 1.610 0.965 ;
        RECT 5.145 0.920 5.435 0.965 ;
        RECT 1.470 0.965 1.610 1.215 ;
        RECT 1.425 1.215 1.655 1.505 ;
        RECT 5.105 1.215 5.335 1.505 ;
        RECT 5.150 1.505 5.290 1.755 ;
        RECT 1.465 1.755 1.755 1.800 ;
        RECT 5.150 1.755 5.290 1.800 ;
        RECT 1.465 1.800 5.290 1.940 ;
        RECT 1.465 1.940 1.755 1.985 ;
  END
END dls_srlatch_1
END LIBRARY
