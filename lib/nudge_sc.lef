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
  SIZE 8.740 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.935 0.085 1.105 0.650 ;
        RECT 4.075 0.085 4.245 0.650 ;
        RECT 6.535 0.085 6.705 0.650 ;
        RECT 7.635 0.085 7.805 0.650 ;
        RECT 0.000 -0.085 8.740 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 8.740 2.805 ;
        RECT 0.935 1.980 1.105 2.635 ;
        RECT 4.075 1.980 4.245 2.635 ;
        RECT 6.535 1.980 6.705 2.635 ;
        RECT 7.635 1.980 7.805 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 8.740 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.930 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397800 ;
    PORT
      LAYER li1 ;
        RECT 2.165 0.320 2.335 2.310 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 1.145 1.100 1.315 1.430 ;
        RECT 1.825 1.365 1.995 1.695 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397800 ;
    PORT
      LAYER li1 ;
        RECT 8.185 0.320 8.355 2.310 ;
    END
  END Q
  OBS
      LAYER met1 ;
        RECT 1.765 1.605 2.055 1.650 ;
        RECT 1.160 1.465 2.055 1.605 ;
        RECT 1.160 1.300 1.300 1.465 ;
        RECT 1.765 1.420 2.055 1.465 ;
        RECT 1.085 1.070 1.375 1.300 ;
      LAYER li1 ;
        RECT 0.385 0.320 0.555 2.310 ;
        RECT 1.485 1.785 1.655 2.310 ;
        RECT 0.725 1.615 1.655 1.785 ;
        RECT 0.725 0.855 0.895 1.615 ;
        RECT 1.485 1.135 1.655 1.615 ;
        RECT 2.505 1.360 2.675 1.965 ;
        RECT 1.485 0.805 1.995 1.135 ;
        RECT 2.505 0.805 2.675 1.135 ;
        RECT 1.485 0.320 1.655 0.805 ;
        RECT 2.845 0.320 3.015 2.310 ;
        RECT 3.185 1.360 3.355 2.310 ;
        RECT 3.185 0.410 3.355 1.135 ;
        RECT 3.525 0.320 3.695 2.310 ;
        RECT 3.865 1.610 4.035 1.620 ;
        RECT 4.285 1.610 4.455 1.690 ;
        RECT 3.865 1.440 4.455 1.610 ;
        RECT 4.285 1.360 4.455 1.440 ;
        RECT 3.865 1.105 4.035 1.185 ;
        RECT 4.625 1.105 4.795 2.310 ;
        RECT 4.965 1.700 5.135 2.310 ;
        RECT 5.305 2.140 5.815 2.310 ;
        RECT 5.305 1.980 5.475 2.140 ;
        RECT 4.965 1.360 5.475 1.700 ;
        RECT 5.645 1.360 5.815 1.690 ;
        RECT 5.305 1.190 5.475 1.360 ;
        RECT 3.865 0.935 4.795 1.105 ;
        RECT 3.865 0.855 4.035 0.935 ;
        RECT 4.285 0.885 4.795 0.935 ;
        RECT 4.625 0.320 4.795 0.885 ;
        RECT 4.965 0.755 5.135 1.135 ;
        RECT 5.305 1.020 5.815 1.190 ;
        RECT 5.645 0.805 5.815 1.020 ;
        RECT 5.305 0.580 5.475 0.650 ;
        RECT 5.305 0.410 5.815 0.580 ;
        RECT 5.305 0.320 5.475 0.410 ;
        RECT 5.985 0.320 6.155 2.310 ;
        RECT 7.085 1.615 7.255 2.310 ;
        RECT 6.535 1.525 7.255 1.615 ;
        RECT 6.325 1.445 7.255 1.525 ;
        RECT 6.325 1.275 6.705 1.445 ;
        RECT 6.325 0.855 6.495 1.275 ;
        RECT 7.085 1.105 7.255 1.185 ;
        RECT 7.845 1.105 8.015 1.690 ;
        RECT 7.085 0.935 8.015 1.105 ;
        RECT 7.085 0.855 7.255 0.935 ;
        RECT 7.845 0.855 8.015 0.935 ;
        RECT 7.085 0.320 7.255 0.650 ;
      LAYER met1 ;
        RECT 1.425 2.295 1.715 2.340 ;
        RECT 3.125 2.295 3.415 2.340 ;
        RECT 4.905 2.295 5.195 2.340 ;
        RECT 1.425 2.155 5.195 2.295 ;
        RECT 1.425 2.110 1.715 2.155 ;
        RECT 3.125 2.110 3.415 2.155 ;
        RECT 4.905 2.110 5.195 2.155 ;
        RECT 5.585 2.295 5.875 2.340 ;
        RECT 5.585 2.155 6.900 2.295 ;
        RECT 5.585 2.110 5.875 2.155 ;
        RECT 0.325 1.950 0.615 1.995 ;
        RECT 2.445 1.950 2.735 1.995 ;
        RECT 6.550 1.950 6.900 2.155 ;
        RECT 0.325 1.810 5.120 1.950 ;
        RECT 0.325 1.765 0.615 1.810 ;
        RECT 2.445 1.765 2.735 1.810 ;
        RECT 3.805 1.605 4.095 1.650 ;
        RECT 3.200 1.465 4.095 1.605 ;
        RECT 2.815 1.255 3.045 1.330 ;
        RECT 3.200 1.255 3.340 1.465 ;
        RECT 3.805 1.420 4.095 1.465 ;
        RECT 4.980 1.605 5.120 1.810 ;
        RECT 6.550 1.810 7.790 1.950 ;
        RECT 5.585 1.605 5.875 1.650 ;
        RECT 6.550 1.605 6.690 1.810 ;
        RECT 7.650 1.650 7.790 1.810 ;
        RECT 4.980 1.465 5.875 1.605 ;
        RECT 2.815 1.115 3.340 1.255 ;
        RECT 2.815 1.040 3.045 1.115 ;
        RECT 4.980 0.985 5.120 1.465 ;
        RECT 5.585 1.420 5.875 1.465 ;
        RECT 6.340 1.465 6.690 1.605 ;
        RECT 6.340 1.255 6.480 1.465 ;
        RECT 7.025 1.420 7.315 1.650 ;
        RECT 7.650 1.465 8.075 1.650 ;
        RECT 7.785 1.420 8.075 1.465 ;
        RECT 5.660 1.115 6.480 1.255 ;
        RECT 4.935 0.910 5.165 0.985 ;
        RECT 4.640 0.770 5.165 0.910 ;
        RECT 3.125 0.565 3.415 0.610 ;
        RECT 4.640 0.565 4.780 0.770 ;
        RECT 4.935 0.695 5.165 0.770 ;
        RECT 5.660 0.610 5.800 1.115 ;
        RECT 7.100 0.610 7.240 1.420 ;
        RECT 3.125 0.425 4.780 0.565 ;
        RECT 3.125 0.380 3.415 0.425 ;
        RECT 5.585 0.380 5.875 0.610 ;
        RECT 7.025 0.380 7.315 0.610 ;
  END
END nudge_sc__dff_1

MACRO nudge_sc__dffcn_1
  CLASS CORE ;
  FOREIGN nudge_sc__dffcn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 29.440 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.085 0.085 1.255 0.650 ;
        RECT 3.585 0.085 3.755 0.620 ;
        RECT 6.085 0.085 6.255 0.620 ;
        RECT 8.585 0.085 8.755 0.620 ;
        RECT 11.085 0.085 11.255 0.620 ;
        RECT 14.505 0.085 14.675 0.650 ;
        RECT 19.765 0.085 19.935 0.650 ;
        RECT 23.185 0.085 23.355 0.650 ;
        RECT 26.605 0.085 26.775 0.650 ;
        RECT 28.185 0.085 28.355 0.650 ;
        RECT 0.000 -0.085 29.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 29.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 29.440 2.805 ;
        RECT 1.085 1.980 1.255 2.635 ;
        RECT 3.585 2.070 3.755 2.635 ;
        RECT 6.085 2.070 6.255 2.635 ;
        RECT 8.585 2.070 8.755 2.635 ;
        RECT 11.085 2.070 11.255 2.635 ;
        RECT 14.505 1.980 14.675 2.635 ;
        RECT 19.765 1.980 19.935 2.635 ;
        RECT 23.185 1.980 23.355 2.635 ;
        RECT 26.605 1.980 26.775 2.635 ;
        RECT 28.185 1.980 28.355 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 29.440 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 29.630 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 29.440 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    ANTENNADIFFAREA 0.520200 ;
    PORT
      LAYER li1 ;
        RECT 3.255 0.745 3.425 1.870 ;
        RECT 12.335 1.450 12.505 2.310 ;
        RECT 20.555 0.320 20.725 2.310 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.805 0.925 1.690 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.520200 ;
    PORT
      LAYER li1 ;
        RECT 28.975 0.320 29.145 2.310 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.520200 ;
    PORT
      LAYER li1 ;
        RECT 18.975 0.320 19.145 2.310 ;
    END
  END ERR
  OBS
      LAYER met1 ;
        RECT 12.275 2.295 12.565 2.340 ;
        RECT 20.495 2.295 20.785 2.340 ;
        RECT 12.275 2.155 20.785 2.295 ;
        RECT 12.275 2.110 12.565 2.155 ;
        RECT 20.495 2.110 20.785 2.155 ;
        RECT 12.275 1.605 12.565 1.650 ;
        RECT 8.270 1.465 12.565 1.605 ;
        RECT 3.195 1.255 3.485 1.300 ;
        RECT 8.270 1.255 8.410 1.465 ;
        RECT 12.275 1.420 12.565 1.465 ;
        RECT 3.195 1.115 8.410 1.255 ;
        RECT 3.195 1.070 3.485 1.115 ;
      LAYER li1 ;
        RECT 0.295 0.320 0.465 2.310 ;
        RECT 1.415 0.755 1.585 1.690 ;
        RECT 1.875 0.320 2.045 2.310 ;
        RECT 2.795 0.290 2.965 2.400 ;
        RECT 3.915 0.745 4.085 1.870 ;
        RECT 4.375 0.995 4.545 2.400 ;
        RECT 5.295 1.795 5.465 2.400 ;
        RECT 5.755 0.995 5.925 1.870 ;
        RECT 4.375 0.825 5.925 0.995 ;
        RECT 4.375 0.760 5.005 0.825 ;
        RECT 4.375 0.290 4.545 0.760 ;
        RECT 5.755 0.745 5.925 0.825 ;
        RECT 6.415 0.745 6.585 1.965 ;
        RECT 5.295 0.290 5.465 0.620 ;
        RECT 6.875 0.290 7.045 2.400 ;
        RECT 7.335 0.755 7.505 1.965 ;
        RECT 7.795 0.290 7.965 2.400 ;
        RECT 8.255 0.745 8.425 1.870 ;
        RECT 8.915 0.745 9.085 1.870 ;
        RECT 9.375 1.530 9.545 2.400 ;
        RECT 9.835 1.705 10.005 2.310 ;
        RECT 10.295 1.870 10.465 2.400 ;
        RECT 11.875 2.070 12.045 2.400 ;
        RECT 10.295 1.700 11.255 1.870 ;
        RECT 11.085 1.530 11.255 1.700 ;
        RECT 9.375 1.445 10.005 1.530 ;
        RECT 10.295 1.445 10.465 1.525 ;
        RECT 9.375 1.275 10.465 1.445 ;
        RECT 11.085 1.360 11.585 1.530 ;
        RECT 9.375 0.290 9.545 1.275 ;
        RECT 10.295 1.195 10.465 1.275 ;
        RECT 9.835 0.755 10.005 1.100 ;
        RECT 10.295 0.290 10.465 0.925 ;
        RECT 10.755 0.745 10.925 1.075 ;
        RECT 11.415 0.745 11.585 1.360 ;
        RECT 11.875 1.275 12.045 1.525 ;
        RECT 11.875 1.105 12.505 1.275 ;
        RECT 11.875 0.290 12.045 0.925 ;
        RECT 12.335 0.755 12.505 1.105 ;
        RECT 12.795 0.320 12.965 2.310 ;
        RECT 13.255 1.360 13.425 1.965 ;
        RECT 13.715 1.870 13.885 2.310 ;
        RECT 15.295 2.125 15.465 2.310 ;
        RECT 15.295 1.955 15.925 2.125 ;
        RECT 13.715 1.790 14.345 1.870 ;
        RECT 13.715 1.620 14.675 1.790 ;
        RECT 13.255 0.410 13.425 1.135 ;
        RECT 13.715 0.320 13.885 1.620 ;
        RECT 14.505 1.530 14.675 1.620 ;
        RECT 15.295 1.530 15.465 1.610 ;
        RECT 14.505 1.360 15.465 1.530 ;
        RECT 15.295 1.280 15.465 1.360 ;
        RECT 14.175 0.805 14.345 1.270 ;
        RECT 14.835 0.755 15.005 1.135 ;
        RECT 15.755 0.995 15.925 1.955 ;
        RECT 15.295 0.825 15.925 0.995 ;
        RECT 15.295 0.320 15.465 0.825 ;
        RECT 16.215 0.510 16.385 2.310 ;
        RECT 16.675 1.360 16.845 1.690 ;
        RECT 16.675 0.805 16.845 1.135 ;
        RECT 16.675 0.510 16.845 0.580 ;
        RECT 16.215 0.340 16.845 0.510 ;
        RECT 16.215 0.320 16.385 0.340 ;
        RECT 17.135 0.320 17.305 2.310 ;
        RECT 17.595 0.805 17.765 1.270 ;
        RECT 18.055 0.925 18.225 2.310 ;
        RECT 21.475 1.795 21.645 2.310 ;
        RECT 22.395 1.980 22.565 2.310 ;
        RECT 18.515 1.370 18.685 1.700 ;
        RECT 18.055 0.510 18.685 0.925 ;
        RECT 19.435 0.805 19.605 1.690 ;
        RECT 20.095 0.855 20.265 1.620 ;
        RECT 21.015 1.615 21.185 1.690 ;
        RECT 22.395 1.620 22.565 1.690 ;
        RECT 22.395 1.615 23.025 1.620 ;
        RECT 21.015 1.450 23.025 1.615 ;
        RECT 21.015 1.445 22.565 1.450 ;
        RECT 21.015 1.360 21.185 1.445 ;
        RECT 22.395 1.360 22.565 1.445 ;
        RECT 18.055 0.320 18.225 0.510 ;
        RECT 21.475 0.320 21.645 1.270 ;
        RECT 22.855 0.755 23.025 1.135 ;
        RECT 23.515 0.805 23.685 1.610 ;
        RECT 22.395 0.580 22.565 0.650 ;
        RECT 21.935 0.410 22.565 0.580 ;
        RECT 22.395 0.320 22.565 0.410 ;
        RECT 23.975 0.320 24.145 2.310 ;
        RECT 24.895 2.140 25.525 2.310 ;
        RECT 24.895 1.980 25.065 2.140 ;
        RECT 24.435 1.780 24.605 1.965 ;
        RECT 24.435 1.610 25.525 1.780 ;
        RECT 24.435 1.360 24.605 1.610 ;
        RECT 24.435 0.755 24.605 1.135 ;
        RECT 25.355 0.805 25.525 1.610 ;
        RECT 24.895 0.580 25.065 0.650 ;
        RECT 24.895 0.410 25.525 0.580 ;
        RECT 24.895 0.320 25.065 0.410 ;
        RECT 25.815 0.320 25.985 2.310 ;
        RECT 27.395 1.795 27.565 2.310 ;
        RECT 26.275 0.805 26.445 1.690 ;
        RECT 26.935 1.055 27.105 1.690 ;
        RECT 28.515 1.055 28.685 1.690 ;
        RECT 26.935 0.885 28.685 1.055 ;
        RECT 26.935 0.755 27.105 0.885 ;
        RECT 28.515 0.805 28.685 0.885 ;
        RECT 27.395 0.320 27.565 0.650 ;
      LAYER met1 ;
        RECT 1.815 2.295 2.105 2.340 ;
        RECT 9.775 2.295 10.065 2.340 ;
        RECT 11.815 2.295 12.105 2.340 ;
        RECT 22.335 2.295 22.625 2.340 ;
        RECT 25.295 2.295 25.585 2.340 ;
        RECT 1.815 2.155 7.490 2.295 ;
        RECT 1.815 2.110 2.105 2.155 ;
        RECT 7.350 1.995 7.490 2.155 ;
        RECT 9.775 2.155 12.105 2.295 ;
        RECT 9.775 2.110 10.065 2.155 ;
        RECT 11.815 2.110 12.105 2.155 ;
        RECT 21.030 2.155 22.090 2.295 ;
        RECT 5.235 1.950 5.525 1.995 ;
        RECT 6.355 1.950 6.645 1.995 ;
        RECT 5.235 1.810 6.645 1.950 ;
        RECT 5.235 1.765 5.525 1.810 ;
        RECT 6.355 1.765 6.645 1.810 ;
        RECT 7.275 1.765 7.565 1.995 ;
        RECT 13.195 1.950 13.485 1.995 ;
        RECT 21.030 1.950 21.170 2.155 ;
        RECT 7.810 1.810 19.590 1.950 ;
        RECT 1.355 1.605 1.645 1.650 ;
        RECT 7.810 1.605 7.950 1.810 ;
        RECT 13.195 1.765 13.485 1.810 ;
        RECT 1.355 1.465 7.950 1.605 ;
        RECT 15.695 1.605 15.985 1.650 ;
        RECT 16.615 1.605 16.905 1.650 ;
        RECT 15.695 1.465 16.905 1.605 ;
        RECT 1.355 1.420 1.645 1.465 ;
        RECT 15.695 1.420 15.985 1.465 ;
        RECT 16.615 1.420 16.905 1.465 ;
        RECT 17.075 1.605 17.365 1.650 ;
        RECT 18.455 1.605 18.745 1.650 ;
        RECT 17.075 1.465 18.745 1.605 ;
        RECT 19.450 1.605 19.590 1.810 ;
        RECT 20.570 1.810 21.170 1.950 ;
        RECT 20.035 1.605 20.325 1.650 ;
        RECT 20.570 1.605 20.710 1.810 ;
        RECT 21.415 1.765 21.705 1.995 ;
        RECT 21.950 1.950 22.090 2.155 ;
        RECT 22.335 2.155 25.050 2.295 ;
        RECT 22.335 2.110 22.625 2.155 ;
        RECT 24.375 1.950 24.665 1.995 ;
        RECT 21.950 1.810 24.665 1.950 ;
        RECT 24.375 1.765 24.665 1.810 ;
        RECT 19.450 1.465 20.710 1.605 ;
        RECT 17.075 1.420 17.365 1.465 ;
        RECT 18.455 1.420 18.745 1.465 ;
        RECT 20.035 1.420 20.325 1.465 ;
        RECT 20.955 1.420 21.245 1.650 ;
        RECT 21.490 1.605 21.630 1.765 ;
        RECT 22.795 1.605 23.085 1.650 ;
        RECT 21.490 1.465 22.550 1.605 ;
        RECT 12.735 1.255 13.025 1.300 ;
        RECT 14.115 1.255 14.405 1.300 ;
        RECT 16.690 1.255 16.830 1.420 ;
        RECT 17.535 1.255 17.825 1.300 ;
        RECT 21.030 1.255 21.170 1.420 ;
        RECT 21.490 1.300 21.630 1.465 ;
        RECT 9.850 1.115 12.030 1.255 ;
        RECT 9.850 0.955 9.990 1.115 ;
        RECT 11.890 0.955 12.030 1.115 ;
        RECT 12.735 1.115 13.410 1.255 ;
        RECT 12.735 1.070 13.025 1.115 ;
        RECT 0.235 0.910 0.525 0.955 ;
        RECT 1.355 0.910 1.645 0.955 ;
        RECT 0.235 0.770 1.645 0.910 ;
        RECT 0.235 0.725 0.525 0.770 ;
        RECT 1.355 0.725 1.645 0.770 ;
        RECT 2.735 0.910 3.025 0.955 ;
        RECT 3.855 0.910 4.145 0.955 ;
        RECT 6.355 0.910 6.645 0.955 ;
        RECT 2.735 0.770 4.145 0.910 ;
        RECT 2.735 0.725 3.025 0.770 ;
        RECT 3.855 0.725 4.145 0.770 ;
        RECT 5.770 0.770 6.645 0.910 ;
        RECT 5.235 0.565 5.525 0.610 ;
        RECT 5.770 0.565 5.910 0.770 ;
        RECT 6.355 0.725 6.645 0.770 ;
        RECT 7.275 0.725 7.565 0.955 ;
        RECT 7.735 0.910 8.025 0.955 ;
        RECT 8.855 0.910 9.145 0.955 ;
        RECT 7.735 0.770 9.145 0.910 ;
        RECT 7.735 0.725 8.025 0.770 ;
        RECT 8.855 0.725 9.145 0.770 ;
        RECT 9.775 0.725 10.065 0.955 ;
        RECT 10.235 0.910 10.525 0.955 ;
        RECT 11.355 0.910 11.645 0.955 ;
        RECT 10.235 0.770 11.645 0.910 ;
        RECT 10.235 0.725 10.525 0.770 ;
        RECT 11.355 0.725 11.645 0.770 ;
        RECT 11.815 0.725 12.105 0.955 ;
        RECT 12.305 0.910 12.535 0.985 ;
        RECT 13.270 0.910 13.410 1.115 ;
        RECT 14.115 1.115 15.450 1.255 ;
        RECT 16.690 1.115 17.825 1.255 ;
        RECT 14.115 1.070 14.405 1.115 ;
        RECT 15.310 0.955 15.450 1.115 ;
        RECT 17.535 1.070 17.825 1.115 ;
        RECT 18.070 1.115 21.170 1.255 ;
        RECT 14.775 0.910 15.065 0.955 ;
        RECT 5.235 0.425 5.910 0.565 ;
        RECT 7.350 0.565 7.490 0.725 ;
        RECT 12.305 0.565 12.950 0.910 ;
        RECT 13.270 0.770 15.065 0.910 ;
        RECT 14.775 0.725 15.065 0.770 ;
        RECT 15.235 0.725 15.525 0.955 ;
        RECT 18.070 0.910 18.210 1.115 ;
        RECT 21.415 1.070 21.705 1.300 ;
        RECT 22.410 1.255 22.550 1.465 ;
        RECT 22.795 1.465 24.590 1.605 ;
        RECT 22.795 1.420 23.085 1.465 ;
        RECT 23.455 1.255 23.745 1.300 ;
        RECT 22.410 1.115 23.745 1.255 ;
        RECT 23.455 1.070 23.745 1.115 ;
        RECT 24.450 0.955 24.590 1.465 ;
        RECT 16.230 0.770 18.210 0.910 ;
        RECT 18.455 0.910 18.745 0.955 ;
        RECT 22.795 0.910 23.085 0.955 ;
        RECT 23.915 0.910 24.205 0.955 ;
        RECT 18.455 0.770 24.205 0.910 ;
        RECT 13.195 0.565 13.485 0.610 ;
        RECT 16.230 0.565 16.370 0.770 ;
        RECT 18.455 0.725 18.745 0.770 ;
        RECT 22.795 0.725 23.085 0.770 ;
        RECT 23.915 0.725 24.205 0.770 ;
        RECT 24.375 0.725 24.665 0.955 ;
        RECT 7.350 0.425 16.370 0.565 ;
        RECT 16.615 0.565 16.905 0.610 ;
        RECT 21.875 0.565 22.165 0.610 ;
        RECT 22.335 0.565 22.625 0.610 ;
        RECT 24.910 0.565 25.050 2.155 ;
        RECT 25.295 2.155 26.760 2.295 ;
        RECT 25.295 2.110 25.585 2.155 ;
        RECT 26.620 1.650 26.760 2.155 ;
        RECT 27.335 1.765 27.625 1.995 ;
        RECT 26.620 1.465 27.165 1.650 ;
        RECT 26.875 1.420 27.165 1.465 ;
        RECT 26.215 1.255 26.505 1.300 ;
        RECT 27.410 1.255 27.550 1.765 ;
        RECT 26.215 1.115 27.550 1.255 ;
        RECT 26.215 1.070 26.505 1.115 ;
        RECT 26.875 0.910 27.165 0.955 ;
        RECT 26.620 0.725 27.165 0.910 ;
        RECT 16.615 0.425 25.050 0.565 ;
        RECT 25.295 0.565 25.585 0.610 ;
        RECT 26.620 0.565 26.760 0.725 ;
        RECT 27.410 0.610 27.550 1.115 ;
        RECT 25.295 0.425 26.760 0.565 ;
        RECT 5.235 0.380 5.525 0.425 ;
        RECT 13.195 0.380 13.485 0.425 ;
        RECT 16.615 0.380 16.905 0.425 ;
        RECT 21.875 0.380 22.165 0.425 ;
        RECT 22.335 0.380 22.625 0.425 ;
        RECT 25.295 0.380 25.585 0.425 ;
        RECT 27.335 0.380 27.625 0.610 ;
  END
END nudge_sc__dffcn_1

MACRO nudge_sc__dffsl_1
  CLASS CORE ;
  FOREIGN nudge_sc__dffsl_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.860 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.085 1.235 0.650 ;
        RECT 5.205 0.085 5.375 0.650 ;
        RECT 10.225 0.085 10.395 0.650 ;
        RECT 12.605 0.085 12.775 0.650 ;
        RECT 15.865 0.085 16.035 0.650 ;
        RECT 0.000 -0.085 18.860 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 18.860 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 18.860 2.805 ;
        RECT 1.065 1.980 1.235 2.635 ;
        RECT 5.205 1.980 5.375 2.635 ;
        RECT 10.225 1.980 10.395 2.635 ;
        RECT 12.605 1.980 12.775 2.635 ;
        RECT 15.865 1.980 16.035 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 18.860 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 19.050 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 18.860 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.999600 ;
    PORT
      LAYER li1 ;
        RECT 2.695 0.320 2.865 2.310 ;
        RECT 6.395 0.410 6.565 2.310 ;
        RECT 18.375 0.320 18.545 2.310 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.805 0.925 1.690 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.999600 ;
    PORT
      LAYER li1 ;
        RECT 6.835 0.320 7.005 2.310 ;
        RECT 10.975 0.320 11.145 2.310 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.499800 ;
    PORT
      LAYER li1 ;
        RECT 9.475 0.320 9.645 2.310 ;
    END
  END ERR
  OBS
      LAYER met1 ;
        RECT 2.635 2.295 2.925 2.340 ;
        RECT 6.335 2.295 6.625 2.340 ;
        RECT 2.635 2.155 6.625 2.295 ;
        RECT 2.635 2.110 2.925 2.155 ;
        RECT 6.335 2.110 6.625 2.155 ;
        RECT 6.335 0.565 6.625 0.610 ;
        RECT 18.315 0.565 18.605 0.610 ;
        RECT 6.335 0.425 18.605 0.565 ;
        RECT 6.335 0.380 6.625 0.425 ;
        RECT 18.315 0.380 18.605 0.425 ;
      LAYER met1 ;
        RECT 6.775 2.295 7.065 2.340 ;
        RECT 10.915 2.295 11.205 2.340 ;
        RECT 6.775 2.155 11.205 2.295 ;
        RECT 6.775 2.110 7.065 2.155 ;
        RECT 10.915 2.110 11.205 2.155 ;
      LAYER li1 ;
        RECT 0.315 0.320 0.485 2.310 ;
        RECT 1.375 0.755 1.545 1.690 ;
        RECT 1.815 0.925 1.985 2.310 ;
        RECT 3.575 1.795 3.745 2.310 ;
        RECT 3.135 1.610 3.305 1.690 ;
        RECT 3.135 1.440 3.745 1.610 ;
        RECT 3.135 1.360 3.305 1.440 ;
        RECT 3.575 1.190 3.745 1.440 ;
        RECT 4.015 1.360 4.185 1.965 ;
        RECT 1.815 0.595 2.425 0.925 ;
        RECT 3.135 0.755 3.305 1.135 ;
        RECT 3.575 1.020 4.185 1.190 ;
        RECT 4.015 0.755 4.185 1.020 ;
        RECT 1.815 0.320 1.985 0.595 ;
        RECT 3.575 0.320 3.745 0.650 ;
        RECT 4.455 0.320 4.625 2.310 ;
        RECT 5.955 1.700 6.125 2.310 ;
        RECT 7.715 2.040 7.885 2.310 ;
        RECT 8.595 2.040 8.765 2.310 ;
        RECT 4.895 1.530 6.125 1.700 ;
        RECT 4.895 0.805 5.065 1.530 ;
        RECT 5.515 0.805 5.685 1.270 ;
        RECT 5.955 0.320 6.125 1.530 ;
        RECT 7.275 1.360 7.445 1.965 ;
        RECT 7.715 1.610 8.325 2.040 ;
        RECT 8.595 1.870 9.205 2.040 ;
        RECT 8.595 1.610 8.765 1.690 ;
        RECT 7.715 1.440 8.765 1.610 ;
        RECT 7.275 0.805 7.445 1.135 ;
        RECT 7.715 0.320 7.885 1.440 ;
        RECT 8.595 1.360 8.765 1.440 ;
        RECT 8.155 0.805 8.325 1.270 ;
        RECT 9.035 0.765 9.205 1.870 ;
        RECT 9.915 0.805 10.085 1.690 ;
        RECT 10.535 0.805 10.705 1.690 ;
        RECT 8.595 0.595 9.205 0.765 ;
        RECT 11.415 0.680 11.585 2.310 ;
        RECT 8.595 0.320 8.765 0.595 ;
        RECT 11.855 0.320 12.025 2.310 ;
        RECT 12.295 0.805 12.465 1.690 ;
        RECT 12.915 0.755 13.085 1.690 ;
        RECT 13.355 0.320 13.525 2.310 ;
        RECT 13.795 1.360 13.965 1.690 ;
        RECT 13.795 0.755 13.965 1.135 ;
        RECT 14.235 0.320 14.405 2.310 ;
        RECT 14.675 1.360 14.845 1.965 ;
        RECT 15.115 1.870 15.285 2.310 ;
        RECT 15.115 1.785 15.725 1.870 ;
        RECT 15.115 1.615 16.035 1.785 ;
        RECT 14.675 0.755 14.845 1.135 ;
        RECT 15.115 0.320 15.285 1.615 ;
        RECT 15.865 1.610 16.035 1.615 ;
        RECT 15.865 1.360 16.345 1.610 ;
        RECT 15.555 0.755 15.725 1.135 ;
        RECT 16.175 0.805 16.345 1.360 ;
        RECT 16.615 0.320 16.785 2.310 ;
        RECT 17.055 1.360 17.225 2.310 ;
        RECT 17.055 0.805 17.225 1.135 ;
        RECT 17.495 0.320 17.665 2.310 ;
        RECT 17.935 1.360 18.105 1.690 ;
        RECT 17.935 0.755 18.105 1.135 ;
      LAYER met1 ;
        RECT 11.355 2.295 11.645 2.340 ;
        RECT 14.175 2.295 14.465 2.340 ;
        RECT 16.995 2.295 17.285 2.340 ;
        RECT 11.355 2.155 14.465 2.295 ;
        RECT 11.355 2.110 11.645 2.155 ;
        RECT 14.175 2.110 14.465 2.155 ;
        RECT 14.690 2.155 17.285 2.295 ;
        RECT 14.690 1.995 14.830 2.155 ;
        RECT 16.995 2.110 17.285 2.155 ;
        RECT 3.515 1.765 3.805 1.995 ;
        RECT 3.955 1.950 4.245 1.995 ;
        RECT 5.895 1.950 6.185 1.995 ;
        RECT 7.215 1.950 7.505 1.995 ;
        RECT 3.955 1.810 5.670 1.950 ;
        RECT 3.955 1.765 4.245 1.810 ;
        RECT 1.315 1.605 1.605 1.650 ;
        RECT 3.105 1.605 3.335 1.680 ;
        RECT 1.315 1.465 3.335 1.605 ;
        RECT 1.315 1.420 1.605 1.465 ;
        RECT 3.105 1.390 3.335 1.465 ;
        RECT 3.590 1.605 3.730 1.765 ;
        RECT 5.530 1.605 5.670 1.810 ;
        RECT 5.895 1.810 7.505 1.950 ;
        RECT 5.895 1.765 6.185 1.810 ;
        RECT 7.215 1.765 7.505 1.810 ;
        RECT 10.240 1.810 13.070 1.950 ;
        RECT 10.240 1.605 10.380 1.810 ;
        RECT 3.590 1.465 4.610 1.605 ;
        RECT 5.530 1.465 10.380 1.605 ;
        RECT 12.930 1.605 13.070 1.810 ;
        RECT 14.615 1.765 14.905 1.995 ;
        RECT 15.130 1.810 17.650 1.950 ;
        RECT 13.765 1.605 13.995 1.680 ;
        RECT 12.930 1.465 13.995 1.605 ;
        RECT 0.255 0.910 0.545 0.955 ;
        RECT 1.315 0.910 1.605 0.955 ;
        RECT 0.255 0.770 1.605 0.910 ;
        RECT 0.255 0.725 0.545 0.770 ;
        RECT 1.315 0.725 1.605 0.770 ;
        RECT 2.195 0.910 2.485 0.955 ;
        RECT 3.075 0.910 3.365 0.955 ;
        RECT 2.195 0.770 3.365 0.910 ;
        RECT 2.195 0.725 2.485 0.770 ;
        RECT 3.075 0.725 3.365 0.770 ;
        RECT 3.590 0.610 3.730 1.465 ;
        RECT 4.470 1.255 4.610 1.465 ;
        RECT 13.765 1.390 13.995 1.465 ;
        RECT 5.455 1.255 5.745 1.300 ;
        RECT 4.470 1.115 5.745 1.255 ;
        RECT 5.455 1.070 5.745 1.115 ;
        RECT 5.895 1.255 6.185 1.300 ;
        RECT 8.095 1.255 8.385 1.300 ;
        RECT 5.895 1.115 8.385 1.255 ;
        RECT 5.895 1.070 6.185 1.115 ;
        RECT 8.095 1.070 8.385 1.115 ;
        RECT 8.975 1.255 9.265 1.300 ;
        RECT 10.475 1.255 10.765 1.300 ;
        RECT 13.810 1.255 13.995 1.390 ;
        RECT 8.975 1.115 10.765 1.255 ;
        RECT 8.975 1.070 9.265 1.115 ;
        RECT 10.475 1.070 10.765 1.115 ;
        RECT 10.990 1.115 13.510 1.255 ;
        RECT 13.810 1.115 14.390 1.255 ;
        RECT 3.985 0.910 4.215 0.985 ;
        RECT 10.990 0.910 11.130 1.115 ;
        RECT 3.985 0.770 11.130 0.910 ;
        RECT 11.795 0.910 12.085 0.955 ;
        RECT 12.855 0.910 13.145 0.955 ;
        RECT 11.795 0.770 13.145 0.910 ;
        RECT 13.370 0.910 13.510 1.115 ;
        RECT 13.735 0.910 14.025 0.955 ;
        RECT 13.370 0.770 14.025 0.910 ;
        RECT 14.250 0.910 14.390 1.115 ;
        RECT 14.615 0.910 14.905 0.955 ;
        RECT 15.130 0.910 15.270 1.810 ;
        RECT 16.995 1.420 17.285 1.650 ;
        RECT 17.510 1.605 17.650 1.810 ;
        RECT 17.875 1.605 18.165 1.650 ;
        RECT 17.510 1.465 18.165 1.605 ;
        RECT 17.875 1.420 18.165 1.465 ;
        RECT 17.070 1.255 17.210 1.420 ;
        RECT 17.070 1.115 18.090 1.255 ;
        RECT 17.950 0.955 18.090 1.115 ;
        RECT 14.250 0.770 15.270 0.910 ;
        RECT 15.495 0.910 15.785 0.955 ;
        RECT 17.435 0.910 17.725 0.955 ;
        RECT 15.495 0.770 17.725 0.910 ;
        RECT 3.985 0.695 4.215 0.770 ;
        RECT 11.795 0.725 12.085 0.770 ;
        RECT 12.855 0.725 13.145 0.770 ;
        RECT 13.735 0.725 14.025 0.770 ;
        RECT 14.615 0.725 14.905 0.770 ;
        RECT 15.495 0.725 15.785 0.770 ;
        RECT 17.435 0.725 17.725 0.770 ;
        RECT 17.875 0.725 18.165 0.955 ;
        RECT 3.515 0.380 3.805 0.610 ;
  END
END nudge_sc__dffsl_1

MACRO nudge_sc__dfftd_1
  CLASS CORE ;
  FOREIGN nudge_sc__dfftd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.260 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.965 0.085 1.135 0.650 ;
        RECT 3.345 0.085 3.515 0.650 ;
        RECT 8.365 0.085 8.535 0.650 ;
        RECT 11.625 0.085 11.795 0.650 ;
        RECT 13.125 0.085 13.295 0.650 ;
        RECT 0.000 -0.085 14.260 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 14.260 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 14.260 2.805 ;
        RECT 0.965 1.980 1.135 2.635 ;
        RECT 3.345 1.980 3.515 2.635 ;
        RECT 8.365 1.980 8.535 2.635 ;
        RECT 11.625 1.980 11.795 2.635 ;
        RECT 13.125 1.980 13.295 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 14.260 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 14.450 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 14.260 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    ANTENNADIFFAREA 0.744600 ;
    PORT
      LAYER li1 ;
        RECT 3.655 0.755 3.825 1.690 ;
        RECT 5.855 0.320 6.025 2.310 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 0.655 0.805 0.825 1.690 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.499800 ;
    PORT
      LAYER li1 ;
        RECT 13.875 0.320 14.045 2.310 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.499800 ;
    PORT
      LAYER li1 ;
        RECT 2.595 0.320 2.765 2.310 ;
    END
  END ERR
  OBS
      LAYER met1 ;
        RECT 4.110 1.115 6.010 1.255 ;
        RECT 3.595 0.910 3.885 0.955 ;
        RECT 4.110 0.910 4.250 1.115 ;
        RECT 5.870 0.955 6.010 1.115 ;
        RECT 3.595 0.770 4.250 0.910 ;
        RECT 3.595 0.725 3.885 0.770 ;
        RECT 5.795 0.725 6.085 0.955 ;
      LAYER li1 ;
        RECT 0.215 0.320 0.385 2.310 ;
        RECT 1.275 0.755 1.445 1.690 ;
        RECT 1.715 0.320 1.885 2.310 ;
        RECT 3.035 0.755 3.205 1.690 ;
        RECT 4.095 0.320 4.265 2.310 ;
        RECT 4.975 1.795 5.145 2.310 ;
        RECT 4.535 1.530 4.705 1.690 ;
        RECT 4.535 1.360 5.145 1.530 ;
        RECT 5.415 1.360 5.585 1.965 ;
        RECT 6.295 1.360 6.465 2.310 ;
        RECT 4.535 0.805 4.705 1.135 ;
        RECT 4.975 1.055 5.145 1.360 ;
        RECT 5.415 1.055 5.585 1.135 ;
        RECT 4.975 0.885 5.585 1.055 ;
        RECT 4.975 0.320 5.145 0.650 ;
        RECT 5.415 0.410 5.585 0.885 ;
        RECT 6.295 0.755 6.465 1.135 ;
        RECT 6.735 0.320 6.905 2.310 ;
        RECT 7.175 1.360 7.345 1.690 ;
        RECT 7.175 0.755 7.345 1.135 ;
        RECT 7.615 0.320 7.785 2.310 ;
        RECT 9.115 1.780 9.285 2.310 ;
        RECT 9.995 1.795 10.165 2.310 ;
        RECT 8.055 1.610 9.285 1.780 ;
        RECT 8.055 0.805 8.225 1.610 ;
        RECT 8.675 0.805 8.845 1.270 ;
        RECT 9.115 0.320 9.285 1.610 ;
        RECT 9.555 0.755 9.725 1.620 ;
        RECT 10.435 1.360 10.605 2.310 ;
        RECT 9.995 1.055 10.165 1.270 ;
        RECT 10.435 1.055 10.605 1.135 ;
        RECT 9.995 0.885 10.605 1.055 ;
        RECT 10.435 0.805 10.605 0.885 ;
        RECT 9.995 0.320 10.165 0.650 ;
        RECT 10.875 0.320 11.045 2.310 ;
        RECT 12.375 1.795 12.545 2.310 ;
        RECT 11.315 0.805 11.485 1.690 ;
        RECT 11.935 1.055 12.105 1.690 ;
        RECT 13.435 1.055 13.605 1.690 ;
        RECT 11.935 0.885 13.605 1.055 ;
        RECT 11.935 0.755 12.105 0.885 ;
        RECT 13.435 0.805 13.605 0.885 ;
        RECT 12.375 0.320 12.545 0.650 ;
      LAYER met1 ;
        RECT 1.655 2.295 1.945 2.340 ;
        RECT 6.235 2.295 6.525 2.340 ;
        RECT 9.055 2.295 9.345 2.340 ;
        RECT 10.375 2.295 10.665 2.340 ;
        RECT 1.655 2.155 6.525 2.295 ;
        RECT 1.655 2.110 1.945 2.155 ;
        RECT 6.235 2.110 6.525 2.155 ;
        RECT 6.750 2.155 9.345 2.295 ;
        RECT 4.915 1.950 5.205 1.995 ;
        RECT 3.050 1.810 5.205 1.950 ;
        RECT 3.050 1.650 3.190 1.810 ;
        RECT 4.915 1.765 5.205 1.810 ;
        RECT 5.355 1.950 5.645 1.995 ;
        RECT 6.750 1.950 6.890 2.155 ;
        RECT 9.055 2.110 9.345 2.155 ;
        RECT 9.570 2.155 10.665 2.295 ;
        RECT 5.355 1.810 6.890 1.950 ;
        RECT 5.355 1.765 5.645 1.810 ;
        RECT 9.570 1.650 9.710 2.155 ;
        RECT 10.375 2.110 10.665 2.155 ;
        RECT 9.935 1.950 10.225 1.995 ;
        RECT 9.935 1.810 10.590 1.950 ;
        RECT 9.935 1.765 10.225 1.810 ;
        RECT 2.975 1.420 3.265 1.650 ;
        RECT 7.115 1.605 7.405 1.650 ;
        RECT 3.670 1.465 9.270 1.605 ;
        RECT 3.670 1.255 3.810 1.465 ;
        RECT 2.610 1.115 3.810 1.255 ;
        RECT 0.155 0.910 0.445 0.955 ;
        RECT 1.215 0.910 1.505 0.955 ;
        RECT 2.610 0.910 2.750 1.115 ;
        RECT 6.310 0.955 6.450 1.465 ;
        RECT 7.115 1.420 7.405 1.465 ;
        RECT 6.675 1.255 6.965 1.300 ;
        RECT 8.615 1.255 8.905 1.300 ;
        RECT 6.675 1.115 8.905 1.255 ;
        RECT 9.130 1.255 9.270 1.465 ;
        RECT 9.495 1.420 9.785 1.650 ;
        RECT 9.935 1.255 10.225 1.300 ;
        RECT 9.130 1.115 10.225 1.255 ;
        RECT 6.675 1.070 6.965 1.115 ;
        RECT 8.615 1.070 8.905 1.115 ;
        RECT 9.935 1.070 10.225 1.115 ;
        RECT 0.155 0.770 2.750 0.910 ;
        RECT 0.155 0.725 0.445 0.770 ;
        RECT 1.215 0.725 1.505 0.770 ;
        RECT 2.975 0.725 3.265 0.955 ;
        RECT 6.235 0.725 6.525 0.955 ;
        RECT 7.115 0.910 7.405 0.955 ;
        RECT 9.495 0.910 9.785 0.955 ;
        RECT 7.115 0.770 9.785 0.910 ;
        RECT 7.115 0.725 7.405 0.770 ;
        RECT 9.495 0.725 9.785 0.770 ;
        RECT 3.050 0.565 3.190 0.725 ;
        RECT 4.915 0.565 5.205 0.610 ;
        RECT 3.050 0.425 5.205 0.565 ;
        RECT 4.915 0.380 5.205 0.425 ;
        RECT 5.355 0.565 5.645 0.610 ;
        RECT 6.675 0.565 6.965 0.610 ;
        RECT 5.355 0.425 6.965 0.565 ;
        RECT 5.355 0.380 5.645 0.425 ;
        RECT 6.675 0.380 6.965 0.425 ;
        RECT 9.935 0.565 10.225 0.610 ;
        RECT 10.450 0.565 10.590 1.810 ;
        RECT 12.315 1.765 12.605 1.995 ;
        RECT 11.255 1.605 11.545 1.650 ;
        RECT 12.390 1.605 12.530 1.765 ;
        RECT 11.255 1.465 12.530 1.605 ;
        RECT 11.255 1.420 11.545 1.465 ;
        RECT 11.875 0.910 12.165 0.955 ;
        RECT 11.330 0.770 12.165 0.910 ;
        RECT 11.330 0.565 11.470 0.770 ;
        RECT 11.875 0.725 12.165 0.770 ;
        RECT 12.390 0.610 12.530 1.465 ;
        RECT 9.935 0.425 11.470 0.565 ;
        RECT 9.935 0.380 10.225 0.425 ;
        RECT 12.315 0.380 12.605 0.610 ;
  END
END nudge_sc__dfftd_1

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
