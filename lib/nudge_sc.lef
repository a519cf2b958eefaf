VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO nudge_sc__clkinv_1
  CLASS CORE ;
  FOREIGN nudge_sc__clkinv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.085 0.565 0.745 ;
        RECT 0.000 -0.085 1.380 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.380 2.805 ;
        RECT 0.395 1.525 0.565 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 1.570 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.305 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.202500 ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.915 0.565 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.351000 ;
    PORT
      LAYER li1 ;
        RECT 0.815 0.255 0.985 2.465 ;
    END
  END Y
END nudge_sc__clkinv_1

MACRO nudge_sc__clkinv_2
  CLASS CORE ;
  FOREIGN nudge_sc__clkinv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.415 0.085 0.585 0.745 ;
        RECT 1.255 0.085 1.425 0.745 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.840 2.805 ;
        RECT 0.415 1.525 0.585 2.635 ;
        RECT 1.255 1.525 1.425 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.305 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.405000 ;
    PORT
      LAYER li1 ;
        RECT 0.415 0.915 0.585 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.364500 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.255 1.005 2.465 ;
    END
  END Y
END nudge_sc__clkinv_2

MACRO nudge_sc__clkinv_4
  CLASS CORE ;
  FOREIGN nudge_sc__clkinv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.455 0.085 0.625 0.745 ;
        RECT 1.295 0.085 1.465 0.745 ;
        RECT 2.135 0.085 2.305 0.745 ;
        RECT 0.000 -0.085 2.760 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.455 1.525 0.625 2.635 ;
        RECT 1.295 1.525 1.465 2.635 ;
        RECT 2.135 1.525 2.305 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.305 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.810000 ;
    PORT
      LAYER li1 ;
        RECT 0.455 0.915 0.625 1.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.729000 ;
    PORT
      LAYER li1 ;
        RECT 0.875 1.165 1.045 2.465 ;
        RECT 1.715 1.165 1.885 2.465 ;
        RECT 0.875 0.995 1.885 1.165 ;
        RECT 0.875 0.255 1.045 0.995 ;
        RECT 1.715 0.255 1.885 0.995 ;
    END
  END Y
END nudge_sc__clkinv_4

MACRO nudge_sc__conb_1
  CLASS CORE ;
  FOREIGN nudge_sc__conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.805 0.085 0.975 0.715 ;
        RECT 1.325 0.085 1.495 0.715 ;
        RECT 0.000 -0.085 2.300 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.385 2.005 0.555 2.635 ;
        RECT 1.745 2.005 1.915 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.305 ;
    END
  END VNB
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.109200 ;
    PORT
      LAYER li1 ;
        RECT 0.805 0.965 0.975 2.465 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.109200 ;
    PORT
      LAYER li1 ;
        RECT 1.745 0.255 1.915 1.135 ;
    END
  END LO
  OBS
      LAYER li1 ;
        RECT 0.385 0.255 0.555 1.215 ;
        RECT 1.325 0.885 1.495 2.465 ;
  END
END nudge_sc__conb_1

MACRO nudge_sc__dff_1
  CLASS CORE ;
  FOREIGN nudge_sc__dff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.895 0.085 1.065 0.715 ;
        RECT 4.635 0.085 4.805 0.715 ;
        RECT 7.695 0.085 7.865 0.715 ;
        RECT 9.055 0.085 9.225 0.715 ;
        RECT 0.000 -0.085 10.120 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 10.120 2.805 ;
        RECT 0.895 1.825 1.065 2.635 ;
        RECT 4.635 1.825 4.805 2.635 ;
        RECT 7.695 1.825 7.865 2.635 ;
        RECT 9.055 1.825 9.225 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 10.310 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397800 ;
    PORT
      LAYER li1 ;
        RECT 2.255 0.255 2.425 2.465 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 1.235 1.080 1.405 1.410 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397800 ;
    PORT
      LAYER li1 ;
        RECT 9.735 0.255 9.905 2.465 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.215 0.255 0.385 2.465 ;
        RECT 0.555 0.410 0.725 1.410 ;
        RECT 1.575 0.255 1.745 2.465 ;
        RECT 2.595 1.360 2.765 1.690 ;
        RECT 2.595 0.410 2.765 1.135 ;
        RECT 2.935 0.255 3.105 2.465 ;
        RECT 3.275 0.805 3.445 1.690 ;
        RECT 3.615 0.410 3.785 1.690 ;
        RECT 3.955 0.255 4.125 2.465 ;
        RECT 4.295 1.080 4.465 1.410 ;
        RECT 4.975 0.780 5.145 1.410 ;
        RECT 5.315 0.255 5.485 2.465 ;
        RECT 5.655 0.805 5.825 1.690 ;
        RECT 5.995 0.410 6.165 1.690 ;
        RECT 6.335 0.255 6.505 2.465 ;
        RECT 6.675 1.360 6.845 1.690 ;
        RECT 6.675 0.410 6.845 1.135 ;
        RECT 7.015 0.255 7.185 2.465 ;
        RECT 7.355 0.410 7.525 1.410 ;
        RECT 8.035 0.780 8.205 1.410 ;
        RECT 8.375 0.255 8.545 2.465 ;
        RECT 9.395 0.780 9.565 1.410 ;
      LAYER met1 ;
        RECT 0.155 1.490 6.905 1.720 ;
        RECT 4.235 1.120 5.545 1.350 ;
        RECT 2.875 0.750 5.205 0.980 ;
        RECT 6.275 0.750 9.625 0.980 ;
        RECT 0.495 0.380 6.905 0.610 ;
        RECT 7.295 0.380 8.605 0.610 ;
  END
END nudge_sc__dff_1

MACRO nudge_sc__fill_4
  CLASS CORE SPACER ;
  FOREIGN nudge_sc__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.375 0.540 1.705 ;
        RECT 0.200 0.085 0.370 1.375 ;
        RECT 1.470 0.085 1.640 0.795 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 1.840 2.805 ;
        RECT 0.200 1.875 0.370 2.635 ;
        RECT 1.470 1.295 1.640 2.635 ;
        RECT 1.300 0.965 1.640 1.295 ;
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.305 ;
    END
  END VNB
END nudge_sc__fill_4

MACRO nudge_sc__fill_8
  CLASS CORE SPACER ;
  FOREIGN nudge_sc__fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.195 1.375 0.540 1.705 ;
        RECT 0.195 0.085 0.365 1.375 ;
        RECT 3.315 0.085 3.485 0.795 ;
        RECT 0.000 -0.085 3.680 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 0.195 1.875 0.365 2.635 ;
        RECT 3.315 1.295 3.485 2.635 ;
        RECT 3.140 0.965 3.485 1.295 ;
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.305 ;
    END
  END VNB
END nudge_sc__fill_8

MACRO nudge_sc__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN nudge_sc__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.305 ;
      LAYER li1 ;
        RECT 0.145 0.085 0.315 0.775 ;
        RECT 0.000 -0.085 0.460 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 0.650 2.910 ;
      LAYER li1 ;
        RECT 0.000 2.635 0.460 2.805 ;
        RECT 0.145 1.645 0.315 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 0.460 2.960 ;
    END
  END VPWR
END nudge_sc__tap_1

END LIBRARY
