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
  SIZE 11.040 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.015 0.085 1.185 0.715 ;
        RECT 5.095 0.085 5.265 0.715 ;
        RECT 8.495 0.085 8.665 0.715 ;
        RECT 9.855 0.085 10.025 0.715 ;
        RECT 0.000 -0.085 11.040 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 11.040 2.805 ;
        RECT 1.015 1.825 1.185 2.635 ;
        RECT 5.095 1.825 5.265 2.635 ;
        RECT 8.495 1.825 8.665 2.635 ;
        RECT 9.855 1.825 10.025 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 11.040 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.230 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.601800 ;
    PORT
      LAYER li1 ;
        RECT 2.375 0.255 2.545 2.465 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 1.355 1.080 1.525 1.410 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397800 ;
    PORT
      LAYER li1 ;
        RECT 10.535 0.255 10.705 2.465 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.335 0.255 0.505 2.465 ;
        RECT 0.675 0.780 0.845 1.410 ;
        RECT 1.695 0.255 1.865 2.465 ;
        RECT 2.715 0.780 2.885 1.135 ;
        RECT 3.055 0.410 3.225 1.690 ;
        RECT 3.395 0.255 3.565 2.465 ;
        RECT 3.735 0.410 3.905 1.135 ;
        RECT 4.075 0.780 4.245 1.690 ;
        RECT 4.415 0.255 4.585 2.465 ;
        RECT 4.755 1.080 4.925 1.690 ;
        RECT 5.435 1.080 5.605 1.410 ;
        RECT 5.775 0.255 5.945 2.465 ;
        RECT 6.115 0.410 6.285 1.135 ;
        RECT 6.455 0.780 6.625 1.690 ;
        RECT 6.795 0.255 6.965 2.465 ;
        RECT 7.135 0.780 7.305 1.135 ;
        RECT 7.475 0.410 7.645 1.690 ;
        RECT 7.815 0.255 7.985 2.465 ;
        RECT 8.155 0.410 8.325 1.410 ;
        RECT 8.835 1.080 9.005 1.410 ;
        RECT 9.175 0.255 9.345 2.465 ;
        RECT 10.195 1.080 10.365 1.410 ;
      LAYER met1 ;
        RECT 4.695 1.490 6.005 1.720 ;
        RECT 3.335 1.120 5.665 1.350 ;
        RECT 6.735 1.120 10.425 1.350 ;
        RECT 0.615 0.750 7.365 0.980 ;
        RECT 0.275 0.380 7.705 0.610 ;
        RECT 8.095 0.380 9.405 0.610 ;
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
