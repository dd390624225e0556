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
  SIZE 5.060 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229500 ;
    PORT
      LAYER li1 ;
        RECT 2.010 1.105 2.895 1.280 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.229500 ;
    PORT
      LAYER li1 ;
        RECT 1.330 1.105 1.500 1.615 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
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
        RECT -0.190 1.305 5.250 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.265300 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.415 1.840 0.470 ;
        RECT 2.600 0.415 2.770 0.470 ;
        RECT 1.525 0.470 3.250 0.640 ;
        RECT 1.525 0.640 1.840 0.745 ;
        RECT 2.600 0.640 2.770 0.745 ;
        RECT 1.525 0.745 1.840 0.935 ;
        RECT 1.670 0.935 1.840 1.785 ;
        RECT 1.525 1.785 1.840 1.790 ;
        RECT 1.525 1.790 1.840 2.295 ;
        RECT 2.440 1.790 2.610 2.295 ;
        RECT 1.375 2.295 2.610 2.465 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.780 0.085 ;
        RECT 0.335 0.085 0.505 0.255 ;
        RECT 0.335 0.255 0.505 0.415 ;
        RECT 3.950 0.255 4.975 0.415 ;
        RECT 0.335 0.415 0.505 0.425 ;
        RECT 0.990 0.415 1.160 0.425 ;
        RECT 3.950 0.415 4.975 0.425 ;
        RECT 0.335 0.425 0.505 0.605 ;
        RECT 0.990 0.425 1.160 0.605 ;
        RECT 4.805 0.425 4.975 0.605 ;
        RECT 0.335 0.605 0.505 1.450 ;
        RECT 0.990 0.605 1.160 1.450 ;
        RECT 4.030 0.605 4.200 1.450 ;
        RECT 4.805 0.605 4.975 1.450 ;
        RECT 0.335 1.450 0.505 1.620 ;
        RECT 0.990 1.450 1.160 1.620 ;
        RECT 2.010 1.450 4.200 1.620 ;
        RECT 4.805 1.450 4.975 1.620 ;
        RECT 0.335 1.620 0.505 2.010 ;
        RECT 0.990 1.620 1.160 2.010 ;
        RECT 2.010 1.620 2.180 2.010 ;
        RECT 2.870 1.620 3.040 2.010 ;
        RECT 4.805 1.620 4.975 2.010 ;
        RECT 0.335 2.010 0.505 2.120 ;
        RECT 2.010 2.010 2.180 2.120 ;
        RECT 2.870 2.010 3.040 2.120 ;
        RECT 4.805 2.010 4.975 2.120 ;
        RECT 0.335 2.120 0.505 2.190 ;
        RECT 4.805 2.120 4.975 2.190 ;
        RECT 0.335 2.190 0.870 2.360 ;
        RECT 4.805 2.190 4.975 2.360 ;
        RECT 4.805 2.360 4.975 2.635 ;
        RECT 0.000 2.635 5.060 2.805 ;
  END
END dls_nand2_1
END LIBRARY
