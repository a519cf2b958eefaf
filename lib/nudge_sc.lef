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
  SIZE 9.200 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.755 0.085 0.925 0.650 ;
        RECT 1.495 0.085 1.665 0.650 ;
        RECT 4.715 0.085 4.885 0.650 ;
        RECT 7.175 0.085 7.345 0.650 ;
        RECT 8.275 0.085 8.445 0.650 ;
        RECT 0.000 -0.085 9.200 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 9.200 2.805 ;
        RECT 0.755 1.980 0.925 2.635 ;
        RECT 1.495 1.980 1.665 2.635 ;
        RECT 4.715 1.980 4.885 2.635 ;
        RECT 7.175 1.980 7.345 2.635 ;
        RECT 8.275 1.980 8.445 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 9.200 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.390 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.200 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397750 ;
    PORT
      LAYER li1 ;
        RECT 2.765 1.275 2.935 2.310 ;
        RECT 2.705 1.105 2.995 1.275 ;
        RECT 2.765 0.935 2.935 1.105 ;
        RECT 2.705 0.765 2.995 0.935 ;
        RECT 2.765 0.595 2.935 0.765 ;
        RECT 2.705 0.425 2.995 0.595 ;
        RECT 2.765 0.320 2.935 0.425 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.355 1.275 ;
        RECT 1.705 1.105 1.875 1.690 ;
        RECT 1.065 0.935 1.875 1.105 ;
        RECT 1.065 0.765 1.355 0.935 ;
        RECT 1.705 0.855 1.875 0.935 ;
        RECT 1.095 0.425 1.325 0.765 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.380250 ;
    PORT
      LAYER li1 ;
        RECT 8.825 1.275 8.995 2.310 ;
        RECT 8.765 1.105 9.055 1.275 ;
        RECT 8.825 0.935 8.995 1.105 ;
        RECT 8.765 0.765 9.055 0.935 ;
        RECT 8.825 0.595 8.995 0.765 ;
        RECT 8.765 0.425 9.055 0.595 ;
        RECT 8.825 0.320 8.995 0.425 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.205 0.320 0.375 2.310 ;
        RECT 2.045 1.690 2.215 2.400 ;
        RECT 0.545 0.855 0.715 1.690 ;
        RECT 2.045 1.360 2.555 1.690 ;
        RECT 3.145 1.360 3.315 1.955 ;
        RECT 2.045 0.320 2.215 1.360 ;
        RECT 3.485 0.320 3.655 2.310 ;
        RECT 3.825 1.360 3.995 2.295 ;
        RECT 3.825 0.425 3.995 1.135 ;
        RECT 4.165 0.320 4.335 2.310 ;
        RECT 4.925 1.615 5.095 1.690 ;
        RECT 4.505 1.445 5.095 1.615 ;
        RECT 4.715 1.440 5.095 1.445 ;
        RECT 4.925 1.360 5.095 1.440 ;
        RECT 4.505 1.020 4.675 1.185 ;
        RECT 5.265 1.020 5.435 2.310 ;
        RECT 5.945 2.295 6.115 2.310 ;
        RECT 5.945 2.125 6.455 2.295 ;
        RECT 5.605 1.360 5.775 1.955 ;
        RECT 4.505 0.850 5.435 1.020 ;
        RECT 5.265 0.320 5.435 0.850 ;
        RECT 5.605 0.765 5.775 1.135 ;
        RECT 5.945 0.320 6.115 2.125 ;
        RECT 6.285 1.360 6.455 1.690 ;
        RECT 6.285 0.765 6.455 1.135 ;
        RECT 6.625 0.320 6.795 2.310 ;
        RECT 6.965 1.105 7.135 1.690 ;
        RECT 7.725 1.105 7.895 2.310 ;
        RECT 8.275 1.360 8.445 1.690 ;
        RECT 6.965 0.935 7.895 1.105 ;
        RECT 6.965 0.855 7.135 0.935 ;
        RECT 7.725 0.320 7.895 0.935 ;
      LAYER met1 ;
        RECT 1.985 2.280 2.275 2.325 ;
        RECT 3.765 2.280 4.055 2.325 ;
        RECT 6.225 2.280 6.515 2.325 ;
        RECT 1.985 2.140 5.420 2.280 ;
        RECT 1.985 2.095 2.275 2.140 ;
        RECT 3.765 2.095 4.055 2.140 ;
        RECT 0.145 1.940 0.435 1.985 ;
        RECT 3.085 1.940 3.375 1.985 ;
        RECT 5.280 1.940 5.420 2.140 ;
        RECT 6.225 2.095 6.780 2.280 ;
        RECT 5.575 1.940 5.805 2.015 ;
        RECT 6.640 1.940 6.780 2.095 ;
        RECT 0.145 1.800 5.080 1.940 ;
        RECT 5.280 1.800 6.100 1.940 ;
        RECT 6.640 1.800 7.120 1.940 ;
        RECT 0.145 1.755 0.435 1.800 ;
        RECT 3.085 1.755 3.375 1.800 ;
        RECT 1.985 1.600 2.275 1.645 ;
        RECT 4.445 1.600 4.735 1.645 ;
        RECT 0.560 1.460 2.275 1.600 ;
        RECT 0.560 1.305 0.700 1.460 ;
        RECT 1.985 1.415 2.275 1.460 ;
        RECT 3.500 1.460 4.735 1.600 ;
        RECT 4.940 1.600 5.080 1.800 ;
        RECT 5.575 1.725 5.805 1.800 ;
        RECT 4.940 1.460 5.420 1.600 ;
        RECT 3.500 1.335 3.685 1.460 ;
        RECT 4.445 1.415 4.735 1.460 ;
        RECT 0.485 1.075 0.775 1.305 ;
        RECT 3.455 1.045 3.685 1.335 ;
        RECT 5.280 0.920 5.420 1.460 ;
        RECT 5.575 0.920 5.805 0.995 ;
        RECT 4.940 0.780 5.805 0.920 ;
        RECT 5.960 0.965 6.100 1.800 ;
        RECT 6.255 1.600 6.485 1.675 ;
        RECT 6.980 1.600 7.120 1.800 ;
        RECT 8.215 1.600 8.505 1.645 ;
        RECT 6.255 1.460 6.780 1.600 ;
        RECT 6.980 1.460 8.505 1.600 ;
        RECT 6.255 1.385 6.485 1.460 ;
        RECT 6.640 1.260 6.780 1.460 ;
        RECT 8.215 1.415 8.505 1.460 ;
        RECT 6.640 1.120 7.120 1.260 ;
        RECT 5.960 0.780 6.515 0.965 ;
        RECT 3.765 0.580 4.055 0.625 ;
        RECT 4.940 0.580 5.080 0.780 ;
        RECT 5.575 0.705 5.805 0.780 ;
        RECT 6.225 0.735 6.515 0.780 ;
        RECT 3.765 0.440 5.080 0.580 ;
        RECT 5.620 0.580 5.805 0.705 ;
        RECT 6.980 0.580 7.120 1.120 ;
        RECT 5.620 0.440 7.120 0.580 ;
        RECT 3.765 0.395 4.055 0.440 ;
  END
END nudge_sc__dff_1

MACRO nudge_sc__dffcn_1
  CLASS CORE ;
  FOREIGN nudge_sc__dffcn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.920 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.810 0.085 0.980 0.650 ;
        RECT 2.250 0.085 2.420 0.620 ;
        RECT 4.180 0.085 4.350 0.620 ;
        RECT 6.120 0.085 6.290 0.620 ;
        RECT 8.020 0.085 8.190 0.620 ;
        RECT 10.740 0.085 10.910 0.650 ;
        RECT 16.360 0.085 16.530 0.650 ;
        RECT 19.140 0.085 19.310 0.650 ;
        RECT 21.100 0.085 21.270 0.650 ;
        RECT 21.840 0.085 22.010 0.650 ;
        RECT 22.940 0.085 23.110 0.650 ;
        RECT 0.000 -0.085 23.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 23.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 23.920 2.805 ;
        RECT 0.810 1.980 0.980 2.635 ;
        RECT 2.250 2.070 2.420 2.635 ;
        RECT 4.180 2.070 4.350 2.635 ;
        RECT 6.120 2.070 6.290 2.635 ;
        RECT 8.020 2.070 8.190 2.635 ;
        RECT 10.740 1.980 10.910 2.635 ;
        RECT 16.360 1.980 16.530 2.635 ;
        RECT 19.140 1.980 19.310 2.635 ;
        RECT 21.100 1.980 21.270 2.635 ;
        RECT 21.840 1.980 22.010 2.635 ;
        RECT 22.940 1.980 23.110 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 23.920 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 24.110 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 23.920 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    ANTENNADIFFAREA 0.448800 ;
    PORT
      LAYER li1 ;
        RECT 1.180 1.275 1.350 1.955 ;
        RECT 2.040 1.445 2.210 1.860 ;
        RECT 1.120 0.765 1.410 1.275 ;
        RECT 1.150 0.425 1.380 0.765 ;
        RECT 14.300 0.595 14.470 2.310 ;
        RECT 13.960 0.425 14.470 0.595 ;
        RECT 14.300 0.320 14.470 0.425 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 21.410 1.105 21.700 1.275 ;
        RECT 22.050 1.105 22.220 1.690 ;
        RECT 21.410 0.935 22.220 1.105 ;
        RECT 21.410 0.765 21.700 0.935 ;
        RECT 22.050 0.855 22.220 0.935 ;
        RECT 21.440 0.425 21.670 0.765 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397800 ;
    PORT
      LAYER li1 ;
        RECT 23.490 1.275 23.660 2.310 ;
        RECT 23.430 1.105 23.720 1.275 ;
        RECT 23.490 0.935 23.660 1.105 ;
        RECT 23.430 0.765 23.720 0.935 ;
        RECT 23.490 0.595 23.660 0.765 ;
        RECT 23.430 0.425 23.720 0.595 ;
        RECT 23.490 0.320 23.660 0.425 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397800 ;
    PORT
      LAYER li1 ;
        RECT 0.260 1.275 0.430 2.310 ;
        RECT 0.200 1.105 0.490 1.275 ;
        RECT 0.260 0.935 0.430 1.105 ;
        RECT 0.200 0.765 0.490 0.935 ;
        RECT 0.260 0.595 0.430 0.765 ;
        RECT 0.200 0.425 0.490 0.595 ;
        RECT 0.260 0.320 0.430 0.425 ;
    END
  END ERR
  OBS
      LAYER met1 ;
        RECT 1.120 1.755 1.410 1.985 ;
        RECT 1.195 1.600 1.335 1.755 ;
        RECT 1.980 1.600 2.270 1.645 ;
        RECT 1.195 1.460 2.270 1.600 ;
        RECT 1.615 0.580 1.755 1.460 ;
        RECT 1.980 1.415 2.270 1.460 ;
        RECT 13.900 0.580 14.190 0.625 ;
        RECT 1.615 0.440 14.190 0.580 ;
        RECT 13.900 0.395 14.190 0.440 ;
      LAYER li1 ;
        RECT 1.600 0.290 1.770 2.400 ;
        RECT 2.520 1.105 2.690 1.440 ;
        RECT 2.870 0.935 3.040 2.400 ;
        RECT 3.230 1.110 3.400 1.865 ;
        RECT 3.590 1.055 3.760 2.400 ;
        RECT 3.950 1.365 4.120 1.695 ;
        RECT 4.410 1.055 4.580 1.135 ;
        RECT 2.870 0.765 3.400 0.935 ;
        RECT 3.590 0.885 4.580 1.055 ;
        RECT 2.870 0.290 3.040 0.765 ;
        RECT 3.590 0.290 3.760 0.885 ;
        RECT 4.410 0.805 4.580 0.885 ;
        RECT 4.770 0.930 4.940 2.400 ;
        RECT 5.490 1.055 5.660 2.400 ;
        RECT 6.350 1.055 6.520 1.870 ;
        RECT 5.130 0.930 5.300 1.010 ;
        RECT 4.770 0.760 5.300 0.930 ;
        RECT 4.770 0.290 4.940 0.760 ;
        RECT 5.130 0.680 5.300 0.760 ;
        RECT 5.490 0.885 6.520 1.055 ;
        RECT 5.490 0.290 5.660 0.885 ;
        RECT 6.350 0.805 6.520 0.885 ;
        RECT 6.710 0.930 6.880 2.400 ;
        RECT 7.430 1.055 7.600 2.400 ;
        RECT 7.790 1.445 7.960 1.870 ;
        RECT 8.250 1.055 8.420 1.135 ;
        RECT 7.070 0.930 7.240 1.010 ;
        RECT 6.710 0.760 7.240 0.930 ;
        RECT 6.710 0.290 6.880 0.760 ;
        RECT 7.070 0.680 7.240 0.760 ;
        RECT 7.430 0.885 8.420 1.055 ;
        RECT 7.430 0.290 7.600 0.885 ;
        RECT 8.250 0.805 8.420 0.885 ;
        RECT 8.610 0.290 8.780 2.400 ;
        RECT 8.950 1.360 9.120 1.690 ;
        RECT 8.950 0.765 9.120 1.135 ;
        RECT 9.390 0.320 9.560 2.310 ;
        RECT 9.830 0.805 10.000 1.955 ;
        RECT 10.170 0.320 10.340 2.310 ;
        RECT 11.310 1.700 11.480 2.310 ;
        RECT 10.740 1.610 10.910 1.615 ;
        RECT 10.740 1.360 11.140 1.610 ;
        RECT 10.970 1.280 11.140 1.360 ;
        RECT 11.310 1.530 11.850 1.700 ;
        RECT 10.510 1.105 10.680 1.185 ;
        RECT 11.310 1.105 11.480 1.530 ;
        RECT 11.680 1.360 11.850 1.530 ;
        RECT 10.510 0.935 11.480 1.105 ;
        RECT 10.510 0.855 10.680 0.935 ;
        RECT 11.310 0.320 11.480 0.935 ;
        RECT 12.040 0.320 12.210 2.310 ;
        RECT 12.390 0.805 12.560 1.615 ;
        RECT 12.830 0.320 13.000 2.310 ;
        RECT 13.270 1.360 13.440 1.690 ;
        RECT 13.270 0.805 13.440 1.135 ;
        RECT 13.610 0.320 13.780 2.310 ;
        RECT 13.960 0.770 14.130 1.275 ;
        RECT 14.690 0.425 14.860 1.955 ;
        RECT 15.050 0.320 15.220 2.310 ;
        RECT 15.390 1.360 15.560 1.955 ;
        RECT 15.390 0.425 15.560 1.135 ;
        RECT 15.750 0.320 15.920 2.310 ;
        RECT 17.030 1.700 17.200 2.310 ;
        RECT 16.150 1.530 17.200 1.700 ;
        RECT 16.150 1.360 16.320 1.530 ;
        RECT 16.590 0.855 16.760 1.275 ;
        RECT 17.030 0.320 17.200 1.530 ;
        RECT 17.370 1.360 17.540 1.690 ;
        RECT 17.370 0.765 17.540 1.135 ;
        RECT 17.810 0.320 17.980 2.310 ;
        RECT 18.250 1.360 18.420 2.295 ;
        RECT 18.250 0.765 18.420 1.135 ;
        RECT 18.590 0.320 18.760 2.310 ;
        RECT 18.930 1.105 19.100 1.610 ;
        RECT 19.380 0.805 19.550 1.615 ;
        RECT 19.720 1.275 19.890 2.310 ;
        RECT 19.720 1.105 20.230 1.275 ;
        RECT 19.720 0.320 19.890 1.105 ;
        RECT 20.500 0.320 20.670 2.310 ;
        RECT 21.470 1.790 21.640 1.955 ;
        RECT 20.840 1.620 21.640 1.790 ;
        RECT 20.840 0.805 21.010 1.620 ;
        RECT 22.390 0.320 22.560 2.310 ;
        RECT 22.940 0.855 23.110 1.690 ;
      LAYER met1 ;
        RECT 1.540 2.280 1.830 2.325 ;
        RECT 12.770 2.280 13.060 2.325 ;
        RECT 1.540 2.140 3.385 2.280 ;
        RECT 1.540 2.095 1.830 2.140 ;
        RECT 3.245 1.645 3.385 2.140 ;
        RECT 3.605 2.140 13.060 2.280 ;
        RECT 3.170 1.415 3.460 1.645 ;
        RECT 2.460 1.260 2.750 1.305 ;
        RECT 3.605 1.260 3.745 2.140 ;
        RECT 12.770 2.095 13.060 2.140 ;
        RECT 13.550 2.280 13.840 2.325 ;
        RECT 16.970 2.280 17.260 2.325 ;
        RECT 13.550 2.140 17.260 2.280 ;
        RECT 13.550 2.095 13.840 2.140 ;
        RECT 16.970 2.095 17.260 2.140 ;
        RECT 18.190 2.280 18.480 2.325 ;
        RECT 20.440 2.280 20.730 2.325 ;
        RECT 18.190 2.140 20.730 2.280 ;
        RECT 18.190 2.095 18.480 2.140 ;
        RECT 20.440 2.095 20.730 2.140 ;
        RECT 9.770 1.940 10.060 1.985 ;
        RECT 14.630 1.940 14.920 1.985 ;
        RECT 15.330 1.940 15.620 1.985 ;
        RECT 17.750 1.940 18.040 1.985 ;
        RECT 21.410 1.940 21.700 1.985 ;
        RECT 22.330 1.940 22.620 1.985 ;
        RECT 8.965 1.800 14.920 1.940 ;
        RECT 8.965 1.645 9.105 1.800 ;
        RECT 9.770 1.755 10.060 1.800 ;
        RECT 14.630 1.755 14.920 1.800 ;
        RECT 15.065 1.800 17.525 1.940 ;
        RECT 15.065 1.755 15.620 1.800 ;
        RECT 3.890 1.415 4.180 1.645 ;
        RECT 6.650 1.600 6.940 1.645 ;
        RECT 7.730 1.600 8.020 1.645 ;
        RECT 6.650 1.460 8.020 1.600 ;
        RECT 6.650 1.415 6.940 1.460 ;
        RECT 7.730 1.415 8.020 1.460 ;
        RECT 8.890 1.415 9.180 1.645 ;
        RECT 10.680 1.600 10.970 1.645 ;
        RECT 12.330 1.600 12.620 1.645 ;
        RECT 13.210 1.600 13.500 1.645 ;
        RECT 15.065 1.600 15.205 1.755 ;
        RECT 17.340 1.675 17.525 1.800 ;
        RECT 17.750 1.800 19.085 1.940 ;
        RECT 17.750 1.755 18.040 1.800 ;
        RECT 9.405 1.460 10.970 1.600 ;
        RECT 2.460 1.120 3.745 1.260 ;
        RECT 2.460 1.075 2.750 1.120 ;
        RECT 3.170 0.920 3.460 0.965 ;
        RECT 3.965 0.920 4.105 1.415 ;
        RECT 9.405 1.305 9.545 1.460 ;
        RECT 10.680 1.415 10.970 1.460 ;
        RECT 11.325 1.460 13.500 1.600 ;
        RECT 9.330 1.075 9.620 1.305 ;
        RECT 10.110 1.260 10.400 1.305 ;
        RECT 11.325 1.260 11.465 1.460 ;
        RECT 12.330 1.415 12.620 1.460 ;
        RECT 13.210 1.415 13.500 1.460 ;
        RECT 13.975 1.460 15.205 1.600 ;
        RECT 15.405 1.460 16.745 1.600 ;
        RECT 13.975 1.305 14.115 1.460 ;
        RECT 15.405 1.305 15.545 1.460 ;
        RECT 16.605 1.305 16.745 1.460 ;
        RECT 17.340 1.385 17.570 1.675 ;
        RECT 18.945 1.600 19.085 1.800 ;
        RECT 21.410 1.800 22.620 1.940 ;
        RECT 21.410 1.755 21.700 1.800 ;
        RECT 22.330 1.755 22.620 1.800 ;
        RECT 19.320 1.600 19.610 1.645 ;
        RECT 22.880 1.600 23.170 1.645 ;
        RECT 18.945 1.460 23.170 1.600 ;
        RECT 19.320 1.415 19.610 1.460 ;
        RECT 22.880 1.415 23.170 1.460 ;
        RECT 13.900 1.260 14.190 1.305 ;
        RECT 10.110 1.120 11.465 1.260 ;
        RECT 11.695 1.120 14.190 1.260 ;
        RECT 10.110 1.075 10.400 1.120 ;
        RECT 3.170 0.780 4.105 0.920 ;
        RECT 8.890 0.920 9.180 0.965 ;
        RECT 11.695 0.920 11.835 1.120 ;
        RECT 13.900 1.075 14.190 1.120 ;
        RECT 14.990 1.120 15.545 1.305 ;
        RECT 14.990 1.075 15.280 1.120 ;
        RECT 15.690 1.075 15.980 1.305 ;
        RECT 16.530 1.075 16.820 1.305 ;
        RECT 17.385 1.260 17.570 1.385 ;
        RECT 18.870 1.260 19.160 1.305 ;
        RECT 20.000 1.260 20.290 1.305 ;
        RECT 17.385 1.120 17.965 1.260 ;
        RECT 8.890 0.780 11.835 0.920 ;
        RECT 11.980 0.920 12.270 0.965 ;
        RECT 15.765 0.920 15.905 1.075 ;
        RECT 17.310 0.920 17.600 0.965 ;
        RECT 11.980 0.780 15.905 0.920 ;
        RECT 3.170 0.735 3.460 0.780 ;
        RECT 8.890 0.735 9.180 0.780 ;
        RECT 11.980 0.735 12.270 0.780 ;
        RECT 17.045 0.735 17.600 0.920 ;
        RECT 17.825 0.920 17.965 1.120 ;
        RECT 18.870 1.120 20.290 1.260 ;
        RECT 18.870 1.075 19.160 1.120 ;
        RECT 20.000 1.075 20.290 1.120 ;
        RECT 20.780 1.075 21.070 1.305 ;
        RECT 18.190 0.920 18.480 0.965 ;
        RECT 20.855 0.920 20.995 1.075 ;
        RECT 17.825 0.780 20.995 0.920 ;
        RECT 18.190 0.735 18.480 0.780 ;
        RECT 14.630 0.580 14.920 0.625 ;
        RECT 15.330 0.580 15.620 0.625 ;
        RECT 17.045 0.580 17.525 0.735 ;
        RECT 20.440 0.580 20.730 0.625 ;
        RECT 14.630 0.440 20.730 0.580 ;
        RECT 14.630 0.395 14.920 0.440 ;
        RECT 15.330 0.395 15.620 0.440 ;
        RECT 20.440 0.395 20.730 0.440 ;
  END
END nudge_sc__dffcn_1

MACRO nudge_sc__dffsl_1
  CLASS CORE ;
  FOREIGN nudge_sc__dffsl_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.100 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.920 0.085 1.090 0.650 ;
        RECT 1.660 0.085 1.830 0.650 ;
        RECT 5.160 0.085 5.330 0.650 ;
        RECT 7.740 0.085 7.910 0.650 ;
        RECT 11.390 0.085 11.560 0.650 ;
        RECT 14.770 0.085 14.940 0.650 ;
        RECT 0.000 -0.085 16.100 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 16.100 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 16.100 2.805 ;
        RECT 0.920 1.980 1.090 2.635 ;
        RECT 1.660 1.980 1.830 2.635 ;
        RECT 5.160 1.980 5.330 2.635 ;
        RECT 7.740 1.980 7.910 2.635 ;
        RECT 11.390 1.980 11.560 2.635 ;
        RECT 14.770 1.980 14.940 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 16.100 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 16.290 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 16.100 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.997050 ;
    PORT
      LAYER li1 ;
        RECT 2.890 1.275 3.060 2.310 ;
        RECT 2.830 0.425 3.120 1.275 ;
        RECT 2.890 0.320 3.060 0.425 ;
        RECT 9.180 0.320 9.350 2.310 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.142500 ;
    PORT
      LAYER li1 ;
        RECT 1.230 1.105 1.520 1.275 ;
        RECT 1.870 1.105 2.040 1.185 ;
        RECT 1.230 0.935 2.040 1.105 ;
        RECT 1.230 0.765 1.520 0.935 ;
        RECT 1.870 0.855 2.040 0.935 ;
        RECT 1.260 0.425 1.490 0.765 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.641750 ;
    PORT
      LAYER li1 ;
        RECT 14.160 1.275 14.330 2.310 ;
        RECT 14.100 1.105 14.390 1.275 ;
        RECT 14.160 0.935 14.330 1.105 ;
        RECT 14.100 0.765 14.390 0.935 ;
        RECT 14.160 0.595 14.330 0.765 ;
        RECT 14.100 0.425 14.390 0.595 ;
        RECT 14.160 0.320 14.330 0.425 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.489600 ;
    PORT
      LAYER li1 ;
        RECT 15.560 1.275 15.730 2.310 ;
        RECT 15.500 1.105 15.790 1.275 ;
        RECT 15.560 0.935 15.730 1.105 ;
        RECT 15.500 0.765 15.790 0.935 ;
        RECT 15.560 0.595 15.730 0.765 ;
        RECT 15.500 0.425 15.790 0.595 ;
        RECT 15.560 0.320 15.730 0.425 ;
    END
  END ERR
  OBS
      LAYER met1 ;
        RECT 2.830 2.280 3.120 2.325 ;
        RECT 9.120 2.280 9.410 2.325 ;
        RECT 2.830 2.140 9.410 2.280 ;
        RECT 2.830 2.095 3.120 2.140 ;
        RECT 9.120 2.095 9.410 2.140 ;
      LAYER li1 ;
        RECT 0.370 0.320 0.540 2.310 ;
        RECT 0.710 1.615 0.880 1.690 ;
        RECT 2.210 1.615 2.380 2.310 ;
        RECT 0.710 1.445 2.380 1.615 ;
        RECT 0.710 0.855 0.880 1.445 ;
        RECT 2.210 0.320 2.380 1.445 ;
        RECT 3.350 1.360 3.520 1.690 ;
        RECT 3.350 0.765 3.520 1.135 ;
        RECT 3.810 0.320 3.980 2.310 ;
        RECT 4.270 1.360 4.440 1.690 ;
        RECT 4.270 0.425 4.440 1.135 ;
        RECT 4.610 0.320 4.780 2.310 ;
        RECT 5.370 1.615 5.540 1.690 ;
        RECT 4.950 1.445 5.540 1.615 ;
        RECT 5.160 1.440 5.540 1.445 ;
        RECT 5.370 1.360 5.540 1.440 ;
        RECT 4.950 1.055 5.120 1.185 ;
        RECT 5.710 1.055 5.880 2.310 ;
        RECT 6.050 1.360 6.220 1.955 ;
        RECT 4.950 0.885 5.880 1.055 ;
        RECT 4.950 0.855 5.120 0.885 ;
        RECT 5.710 0.320 5.880 0.885 ;
        RECT 6.050 0.425 6.220 1.135 ;
        RECT 6.390 0.320 6.560 2.310 ;
        RECT 6.850 1.360 7.020 1.690 ;
        RECT 6.850 0.425 7.020 1.135 ;
        RECT 7.190 0.320 7.360 2.310 ;
        RECT 8.440 1.700 8.610 2.310 ;
        RECT 7.740 1.690 8.610 1.700 ;
        RECT 7.530 1.530 8.610 1.690 ;
        RECT 7.530 1.360 7.910 1.530 ;
        RECT 7.530 0.940 7.700 1.360 ;
        RECT 8.070 0.805 8.240 1.275 ;
        RECT 8.440 0.320 8.610 1.530 ;
        RECT 8.780 1.365 8.950 1.955 ;
        RECT 9.640 1.360 9.810 1.690 ;
        RECT 8.780 0.765 8.950 1.135 ;
        RECT 9.640 0.425 9.810 1.135 ;
        RECT 10.040 0.320 10.210 2.310 ;
        RECT 10.380 1.360 10.550 1.690 ;
        RECT 10.380 0.765 10.550 1.135 ;
        RECT 10.780 0.320 10.950 2.310 ;
        RECT 11.180 1.105 11.350 1.690 ;
        RECT 11.940 1.105 12.110 2.310 ;
        RECT 12.280 1.365 12.450 2.295 ;
        RECT 11.180 0.935 12.110 1.105 ;
        RECT 11.180 0.855 11.350 0.935 ;
        RECT 11.940 0.320 12.110 0.935 ;
        RECT 12.620 0.320 12.790 2.310 ;
        RECT 12.960 0.765 13.130 1.135 ;
        RECT 13.300 0.320 13.470 2.310 ;
        RECT 13.760 0.805 13.930 1.955 ;
        RECT 14.560 1.615 14.730 1.690 ;
        RECT 14.560 1.445 14.940 1.615 ;
        RECT 14.560 0.855 14.730 1.445 ;
        RECT 15.100 0.765 15.270 1.135 ;
      LAYER met1 ;
        RECT 9.980 2.280 10.270 2.325 ;
        RECT 12.220 2.280 12.510 2.325 ;
        RECT 13.240 2.280 13.530 2.325 ;
        RECT 9.980 2.140 12.775 2.280 ;
        RECT 9.980 2.095 10.270 2.140 ;
        RECT 12.220 2.095 12.775 2.140 ;
        RECT 13.240 2.140 15.255 2.280 ;
        RECT 13.240 2.095 13.530 2.140 ;
        RECT 2.150 1.940 2.440 1.985 ;
        RECT 5.990 1.940 6.280 1.985 ;
        RECT 8.720 1.940 9.010 1.985 ;
        RECT 12.635 1.940 12.775 2.095 ;
        RECT 13.700 1.940 13.990 1.985 ;
        RECT 2.150 1.800 9.010 1.940 ;
        RECT 2.150 1.755 2.440 1.800 ;
        RECT 0.310 1.600 0.600 1.645 ;
        RECT 3.290 1.600 3.580 1.645 ;
        RECT 0.310 1.460 3.580 1.600 ;
        RECT 0.310 1.415 0.600 1.460 ;
        RECT 3.290 1.415 3.580 1.460 ;
        RECT 3.825 1.460 4.470 1.800 ;
        RECT 5.990 1.755 6.280 1.800 ;
        RECT 8.720 1.755 9.010 1.800 ;
        RECT 9.195 1.800 11.755 1.940 ;
        RECT 12.635 1.800 13.990 1.940 ;
        RECT 3.825 1.260 3.965 1.460 ;
        RECT 4.240 1.385 4.470 1.460 ;
        RECT 4.890 1.415 5.180 1.645 ;
        RECT 6.790 1.600 7.080 1.645 ;
        RECT 5.725 1.460 7.080 1.600 ;
        RECT 3.365 1.120 3.965 1.260 ;
        RECT 3.365 0.995 3.550 1.120 ;
        RECT 3.320 0.705 3.550 0.995 ;
        RECT 3.750 0.920 4.040 0.965 ;
        RECT 4.965 0.920 5.105 1.415 ;
        RECT 3.750 0.780 5.105 0.920 ;
        RECT 3.750 0.735 4.040 0.780 ;
        RECT 5.725 0.625 5.865 1.460 ;
        RECT 6.790 1.415 7.080 1.460 ;
        RECT 6.330 1.260 6.620 1.305 ;
        RECT 8.010 1.260 8.300 1.305 ;
        RECT 9.195 1.260 9.335 1.800 ;
        RECT 9.580 1.415 9.870 1.645 ;
        RECT 10.320 1.600 10.610 1.645 ;
        RECT 11.615 1.600 11.755 1.800 ;
        RECT 13.700 1.755 13.990 1.800 ;
        RECT 12.560 1.600 12.850 1.645 ;
        RECT 14.740 1.600 14.970 1.675 ;
        RECT 10.320 1.460 10.935 1.600 ;
        RECT 11.615 1.460 14.970 1.600 ;
        RECT 10.320 1.415 10.610 1.460 ;
        RECT 6.330 1.120 9.335 1.260 ;
        RECT 6.330 1.075 6.620 1.120 ;
        RECT 8.010 1.075 8.300 1.120 ;
        RECT 8.720 0.920 9.010 0.965 ;
        RECT 9.655 0.920 9.795 1.415 ;
        RECT 10.320 0.920 10.610 0.965 ;
        RECT 6.405 0.780 9.010 0.920 ;
        RECT 6.405 0.625 6.545 0.780 ;
        RECT 8.720 0.735 9.010 0.780 ;
        RECT 9.195 0.780 10.610 0.920 ;
        RECT 4.210 0.580 4.500 0.625 ;
        RECT 5.725 0.580 6.545 0.625 ;
        RECT 4.210 0.440 6.545 0.580 ;
        RECT 6.790 0.580 7.080 0.625 ;
        RECT 9.195 0.580 9.335 0.780 ;
        RECT 10.320 0.735 10.610 0.780 ;
        RECT 6.790 0.440 9.335 0.580 ;
        RECT 9.580 0.580 9.870 0.625 ;
        RECT 10.795 0.580 10.935 1.460 ;
        RECT 12.560 1.415 12.850 1.460 ;
        RECT 14.740 1.385 14.970 1.460 ;
        RECT 15.115 0.995 15.255 2.140 ;
        RECT 11.880 0.920 12.170 0.965 ;
        RECT 12.900 0.920 13.190 0.965 ;
        RECT 11.880 0.780 13.190 0.920 ;
        RECT 11.880 0.735 12.170 0.780 ;
        RECT 12.900 0.735 13.190 0.780 ;
        RECT 15.070 0.705 15.300 0.995 ;
        RECT 9.580 0.440 10.935 0.580 ;
        RECT 4.210 0.395 4.500 0.440 ;
        RECT 5.990 0.395 6.280 0.440 ;
        RECT 6.790 0.395 7.080 0.440 ;
        RECT 9.580 0.395 9.870 0.440 ;
  END
END nudge_sc__dffsl_1

MACRO nudge_sc__dfftd_1
  CLASS CORE ;
  FOREIGN nudge_sc__dfftd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.420 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.085 1.005 0.650 ;
        RECT 5.355 0.085 5.525 0.650 ;
        RECT 7.815 0.085 7.985 0.650 ;
        RECT 9.620 0.085 9.790 0.650 ;
        RECT 10.360 0.085 10.530 0.650 ;
        RECT 11.510 0.085 11.680 0.650 ;
        RECT 0.000 -0.085 12.420 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 12.420 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.635 12.420 2.805 ;
        RECT 0.835 1.980 1.005 2.635 ;
        RECT 5.355 1.980 5.525 2.635 ;
        RECT 7.815 1.980 7.985 2.635 ;
        RECT 9.620 1.980 9.790 2.635 ;
        RECT 10.360 1.980 10.530 2.635 ;
        RECT 11.510 1.980 11.680 2.635 ;
      LAYER met1 ;
        RECT 0.000 2.480 12.420 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.610 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 12.420 1.305 ;
    END
  END VNB
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    ANTENNADIFFAREA 0.744600 ;
    PORT
      LAYER li1 ;
        RECT 3.145 1.275 3.315 2.310 ;
        RECT 1.145 0.765 1.315 1.135 ;
        RECT 3.085 0.425 3.375 1.275 ;
        RECT 3.145 0.320 3.315 0.425 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.153000 ;
    PORT
      LAYER li1 ;
        RECT 9.930 1.055 10.220 1.275 ;
        RECT 10.620 1.055 10.790 1.690 ;
        RECT 9.930 0.885 10.790 1.055 ;
        RECT 9.930 0.765 10.220 0.885 ;
        RECT 10.620 0.805 10.790 0.885 ;
        RECT 9.960 0.425 10.190 0.765 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.397800 ;
    PORT
      LAYER li1 ;
        RECT 12.060 1.275 12.230 2.310 ;
        RECT 12.000 1.105 12.290 1.275 ;
        RECT 12.060 0.935 12.230 1.105 ;
        RECT 12.000 0.765 12.290 0.935 ;
        RECT 12.060 0.595 12.230 0.765 ;
        RECT 12.000 0.425 12.290 0.595 ;
        RECT 12.060 0.320 12.230 0.425 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.499800 ;
    PORT
      LAYER li1 ;
        RECT 0.185 1.275 0.355 2.310 ;
        RECT 0.125 1.105 0.415 1.275 ;
        RECT 0.185 0.935 0.355 1.105 ;
        RECT 0.125 0.765 0.415 0.935 ;
        RECT 0.185 0.595 0.355 0.765 ;
        RECT 0.125 0.425 0.415 0.595 ;
        RECT 0.185 0.320 0.355 0.425 ;
    END
  END ERR
  OBS
      LAYER met1 ;
        RECT 3.085 1.940 3.375 1.985 ;
        RECT 2.280 1.800 3.375 1.940 ;
        RECT 2.280 1.600 2.420 1.800 ;
        RECT 3.085 1.755 3.375 1.800 ;
        RECT 1.500 1.460 2.420 1.600 ;
        RECT 1.500 1.260 1.640 1.460 ;
        RECT 1.160 1.120 1.640 1.260 ;
        RECT 1.160 0.965 1.300 1.120 ;
        RECT 1.085 0.735 1.375 0.965 ;
      LAYER li1 ;
        RECT 0.625 1.615 0.795 1.690 ;
        RECT 0.625 1.440 1.005 1.615 ;
        RECT 0.625 0.855 0.795 1.440 ;
        RECT 1.485 0.320 1.655 2.310 ;
        RECT 1.825 1.360 1.995 1.955 ;
        RECT 1.825 0.765 1.995 1.135 ;
        RECT 2.265 0.320 2.435 2.310 ;
        RECT 2.705 0.805 2.875 2.295 ;
        RECT 3.585 0.805 3.755 1.955 ;
        RECT 4.025 0.320 4.195 2.310 ;
        RECT 4.465 1.360 4.635 1.955 ;
        RECT 4.465 0.425 4.635 1.135 ;
        RECT 4.805 0.320 4.975 2.310 ;
        RECT 5.145 1.190 5.315 1.615 ;
        RECT 5.565 1.360 5.735 1.690 ;
        RECT 5.905 1.190 6.075 2.310 ;
        RECT 6.585 2.295 6.755 2.310 ;
        RECT 6.245 1.360 6.415 2.295 ;
        RECT 6.585 2.125 7.095 2.295 ;
        RECT 5.145 1.020 6.075 1.190 ;
        RECT 5.145 0.855 5.315 1.020 ;
        RECT 5.905 0.320 6.075 1.020 ;
        RECT 6.245 0.425 6.415 1.135 ;
        RECT 6.585 0.320 6.755 2.125 ;
        RECT 6.925 1.360 7.095 1.690 ;
        RECT 6.925 0.765 7.095 1.135 ;
        RECT 7.265 0.320 7.435 2.310 ;
        RECT 8.025 1.360 8.195 1.690 ;
        RECT 7.605 1.055 7.775 1.185 ;
        RECT 8.390 1.055 8.560 2.310 ;
        RECT 7.605 0.885 8.560 1.055 ;
        RECT 7.605 0.855 7.775 0.885 ;
        RECT 8.390 0.320 8.560 0.885 ;
        RECT 8.730 0.770 8.900 1.275 ;
        RECT 9.070 0.320 9.240 2.310 ;
        RECT 9.990 1.785 10.160 2.295 ;
        RECT 9.410 1.615 10.160 1.785 ;
        RECT 9.410 0.855 9.580 1.615 ;
        RECT 10.960 0.320 11.130 2.310 ;
        RECT 11.510 1.615 11.680 1.690 ;
        RECT 11.300 1.440 11.680 1.615 ;
        RECT 11.510 0.855 11.680 1.440 ;
      LAYER met1 ;
        RECT 2.645 2.280 2.935 2.325 ;
        RECT 3.965 2.280 4.255 2.325 ;
        RECT 6.185 2.280 6.475 2.325 ;
        RECT 1.840 2.140 4.255 2.280 ;
        RECT 1.840 1.985 1.980 2.140 ;
        RECT 2.645 2.095 2.935 2.140 ;
        RECT 3.965 2.095 4.255 2.140 ;
        RECT 4.480 2.140 6.475 2.280 ;
        RECT 4.480 1.985 4.620 2.140 ;
        RECT 6.185 2.095 6.475 2.140 ;
        RECT 6.865 2.280 7.155 2.325 ;
        RECT 9.930 2.280 10.220 2.325 ;
        RECT 10.900 2.280 11.190 2.325 ;
        RECT 6.865 2.140 8.180 2.280 ;
        RECT 6.865 2.095 7.155 2.140 ;
        RECT 1.765 1.755 2.055 1.985 ;
        RECT 3.525 1.940 3.815 1.985 ;
        RECT 4.405 1.940 4.695 1.985 ;
        RECT 3.525 1.800 4.695 1.940 ;
        RECT 6.260 1.940 6.400 2.095 ;
        RECT 6.260 1.800 7.760 1.940 ;
        RECT 3.525 1.755 3.815 1.800 ;
        RECT 4.405 1.755 4.695 1.800 ;
        RECT 0.805 1.600 1.035 1.675 ;
        RECT 5.115 1.600 5.345 1.675 ;
        RECT 0.640 1.385 1.035 1.600 ;
        RECT 2.720 1.460 5.345 1.600 ;
        RECT 0.640 0.580 0.780 1.385 ;
        RECT 1.765 0.920 2.055 0.965 ;
        RECT 2.720 0.920 2.860 1.460 ;
        RECT 5.115 1.385 5.345 1.460 ;
        RECT 5.505 1.415 5.795 1.645 ;
        RECT 6.865 1.415 7.155 1.645 ;
        RECT 1.765 0.780 2.860 0.920 ;
        RECT 3.965 0.920 4.255 0.965 ;
        RECT 5.580 0.920 5.720 1.415 ;
        RECT 6.940 1.260 7.080 1.415 ;
        RECT 7.620 1.260 7.760 1.800 ;
        RECT 8.040 1.645 8.180 2.140 ;
        RECT 9.930 2.140 11.190 2.280 ;
        RECT 9.930 2.095 10.220 2.140 ;
        RECT 10.900 2.095 11.190 2.140 ;
        RECT 7.965 1.600 8.255 1.645 ;
        RECT 11.240 1.600 11.530 1.645 ;
        RECT 7.965 1.460 11.530 1.600 ;
        RECT 7.965 1.415 8.255 1.460 ;
        RECT 11.240 1.415 11.530 1.460 ;
        RECT 8.670 1.260 8.960 1.305 ;
        RECT 3.965 0.780 5.720 0.920 ;
        RECT 6.260 1.120 7.080 1.260 ;
        RECT 7.280 1.120 8.960 1.260 ;
        RECT 1.765 0.735 2.055 0.780 ;
        RECT 3.965 0.735 4.255 0.780 ;
        RECT 6.260 0.625 6.400 1.120 ;
        RECT 7.280 0.965 7.420 1.120 ;
        RECT 8.670 1.075 8.960 1.120 ;
        RECT 6.865 0.780 7.420 0.965 ;
        RECT 6.865 0.735 7.155 0.780 ;
        RECT 2.205 0.580 2.495 0.625 ;
        RECT 0.640 0.440 2.495 0.580 ;
        RECT 2.205 0.395 2.495 0.440 ;
        RECT 4.405 0.580 4.695 0.625 ;
        RECT 6.185 0.580 6.475 0.625 ;
        RECT 9.010 0.580 9.300 0.625 ;
        RECT 4.405 0.440 9.300 0.580 ;
        RECT 4.405 0.395 4.695 0.440 ;
        RECT 6.185 0.395 6.475 0.440 ;
        RECT 9.010 0.395 9.300 0.440 ;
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
