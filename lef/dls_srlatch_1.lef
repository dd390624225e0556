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
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.270600 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.425 1.840 0.470 ;
        RECT 2.600 0.425 2.770 0.470 ;
        RECT 1.525 0.470 3.250 0.640 ;
        RECT 1.525 0.640 1.840 0.755 ;
        RECT 2.600 0.640 2.770 0.755 ;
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
    ANTENNADIFFAREA 0.265300 ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.415 6.900 0.470 ;
        RECT 7.660 0.415 7.830 0.470 ;
        RECT 6.585 0.470 8.310 0.640 ;
        RECT 6.585 0.640 6.900 0.745 ;
        RECT 7.660 0.640 7.830 0.745 ;
        RECT 6.585 0.745 6.900 0.935 ;
        RECT 6.730 0.935 6.900 1.785 ;
        RECT 6.585 1.785 6.900 1.790 ;
        RECT 6.585 1.790 6.900 2.295 ;
        RECT 7.500 1.790 7.670 2.295 ;
        RECT 6.435 2.295 7.670 2.465 ;
    END
  END Q_N
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229500 ;
    PORT
      LAYER li1 ;
        RECT 7.070 1.105 7.955 1.280 ;
    END
  END RESET_B
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.236500 ;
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
        RECT 0.000 -0.240 10.120 0.240 ;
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
        RECT -0.190 1.305 10.310 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.780 0.085 ;
        RECT 5.060 -0.085 8.840 0.085 ;
        RECT 0.335 0.085 0.505 0.255 ;
        RECT 5.395 0.085 5.565 0.255 ;
        RECT 0.335 0.255 0.505 0.415 ;
        RECT 3.950 0.255 4.975 0.415 ;
        RECT 5.395 0.255 5.565 0.415 ;
        RECT 9.010 0.255 10.035 0.415 ;
        RECT 0.335 0.415 0.505 0.425 ;
        RECT 3.950 0.415 4.975 0.425 ;
        RECT 5.395 0.415 5.565 0.425 ;
        RECT 6.050 0.415 6.220 0.425 ;
        RECT 9.010 0.415 10.035 0.425 ;
        RECT 0.335 0.425 0.505 0.605 ;
        RECT 0.990 0.425 1.160 0.605 ;
        RECT 4.805 0.425 4.975 0.605 ;
        RECT 5.395 0.425 5.565 0.605 ;
        RECT 6.050 0.425 6.220 0.605 ;
        RECT 9.865 0.425 10.035 0.605 ;
        RECT 0.335 0.605 0.505 1.105 ;
        RECT 0.990 0.605 1.160 1.105 ;
        RECT 4.030 0.605 4.200 1.105 ;
        RECT 4.805 0.605 4.975 1.105 ;
        RECT 5.395 0.605 5.565 1.105 ;
        RECT 6.050 0.605 6.220 1.105 ;
        RECT 9.090 0.605 9.260 1.105 ;
        RECT 9.865 0.605 10.035 1.105 ;
        RECT 0.335 1.105 0.505 1.450 ;
        RECT 0.990 1.105 1.160 1.450 ;
        RECT 1.330 1.105 1.500 1.450 ;
        RECT 4.030 1.105 4.200 1.450 ;
        RECT 4.805 1.105 4.975 1.450 ;
        RECT 5.395 1.105 5.565 1.450 ;
        RECT 6.050 1.105 6.220 1.450 ;
        RECT 6.390 1.105 6.560 1.450 ;
        RECT 9.090 1.105 9.260 1.450 ;
        RECT 9.865 1.105 10.035 1.450 ;
        RECT 0.335 1.450 0.505 1.615 ;
        RECT 0.990 1.450 1.160 1.615 ;
        RECT 1.330 1.450 1.500 1.615 ;
        RECT 2.010 1.450 4.200 1.615 ;
        RECT 4.805 1.450 4.975 1.615 ;
        RECT 5.395 1.450 5.565 1.615 ;
        RECT 6.050 1.450 6.220 1.615 ;
        RECT 6.390 1.450 6.560 1.615 ;
        RECT 7.070 1.450 9.260 1.615 ;
        RECT 9.865 1.450 10.035 1.615 ;
        RECT 0.335 1.615 0.505 1.620 ;
        RECT 0.990 1.615 1.160 1.620 ;
        RECT 2.010 1.615 4.200 1.620 ;
        RECT 4.805 1.615 4.975 1.620 ;
        RECT 5.395 1.615 5.565 1.620 ;
        RECT 6.050 1.615 6.220 1.620 ;
        RECT 7.070 1.615 9.260 1.620 ;
        RECT 9.865 1.615 10.035 1.620 ;
        RECT 0.335 1.620 0.505 2.010 ;
        RECT 0.990 1.620 1.160 2.010 ;
        RECT 2.010 1.620 2.180 2.010 ;
        RECT 2.870 1.620 3.040 2.010 ;
        RECT 4.805 1.620 4.975 2.010 ;
        RECT 5.395 1.620 5.565 2.010 ;
        RECT 6.050 1.620 6.220 2.010 ;
        RECT 7.070 1.620 7.240 2.010 ;
        RECT 7.930 1.620 8.100 2.010 ;
        RECT 9.865 1.620 10.035 2.010 ;
        RECT 0.335 2.010 0.505 2.120 ;
        RECT 2.010 2.010 2.180 2.120 ;
        RECT 2.870 2.010 3.040 2.120 ;
        RECT 4.805 2.010 4.975 2.120 ;
        RECT 5.395 2.010 5.565 2.120 ;
        RECT 7.070 2.010 7.240 2.120 ;
        RECT 7.930 2.010 8.100 2.120 ;
        RECT 9.865 2.010 10.035 2.120 ;
        RECT 0.335 2.120 0.505 2.190 ;
        RECT 4.805 2.120 4.975 2.190 ;
        RECT 5.395 2.120 5.565 2.190 ;
        RECT 9.865 2.120 10.035 2.190 ;
        RECT 0.335 2.190 0.870 2.360 ;
        RECT 4.805 2.190 4.975 2.360 ;
        RECT 5.395 2.190 5.930 2.360 ;
        RECT 9.865 2.190 10.035 2.360 ;
        RECT 4.805 2.360 4.975 2.635 ;
        RECT 9.865 2.360 10.035 2.635 ;
        RECT 0.000 2.635 10.120 2.805 ;
      LAYER met1 ;
        RECT 6.525 0.735 6.815 0.780 ;
        RECT 1.345 0.780 6.815 0.920 ;
        RECT 1.345 0.920 1.485 0.965 ;
        RECT 6.525 0.920 6.815 0.965 ;
        RECT 1.345 0.965 1.485 1.215 ;
        RECT 1.300 1.215 1.530 1.505 ;
        RECT 6.360 1.215 6.590 1.505 ;
        RECT 6.405 1.505 6.545 1.755 ;
        RECT 1.465 1.755 1.755 1.800 ;
        RECT 6.405 1.755 6.545 1.800 ;
        RECT 1.465 1.800 6.545 1.940 ;
        RECT 1.465 1.940 1.755 1.985 ;
  END
END dls_srlatch_1
END LIBRARY
