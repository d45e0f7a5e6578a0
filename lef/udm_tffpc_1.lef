# written by udmgen from the description of udm_tffpc_1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO udm_tffpc_1
  CLASS CORE ;
  FOREIGN udm_tffpc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.180 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.223500 ;
    PORT
      LAYER li1 ;
        RECT 1.490 0.995 1.660 1.325 ;
    END
  END CLK
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.447000 ;
    PORT
      LAYER met1 ;
        RECT 2.590 1.115 2.880 1.160 ;
        RECT 4.235 1.115 4.525 1.160 ;
        RECT 2.590 1.160 12.000 1.300 ;
        RECT 2.590 1.300 2.880 1.345 ;
        RECT 4.235 1.300 4.525 1.345 ;
        RECT 11.860 1.300 12.000 1.815 ;
        RECT 14.385 1.770 14.675 1.815 ;
        RECT 11.860 1.815 14.675 1.955 ;
        RECT 14.385 1.955 14.675 2.000 ;
    END
  END PRE_B
  PIN CLR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.349500 ;
    PORT
      LAYER met1 ;
        RECT 2.110 0.755 2.400 0.800 ;
        RECT 13.220 0.755 13.510 0.800 ;
        RECT 2.110 0.800 13.510 0.940 ;
        RECT 2.110 0.940 2.400 0.985 ;
        RECT 13.220 0.940 13.510 0.985 ;
    END
  END CLR_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.180 0.240 ;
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
        RECT -0.190 1.305 15.370 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 15.180 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.341850 ;
    PORT
      LAYER li1 ;
        RECT 7.465 0.255 7.635 2.045 ;
        RECT 7.465 2.045 7.770 2.375 ;
      LAYER met1 ;
        RECT 7.495 2.080 7.815 2.340 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.376300 ;
    PORT
      LAYER li1 ;
        RECT 8.915 0.255 9.085 1.545 ;
        RECT 8.835 1.545 9.165 2.395 ;
      LAYER met1 ;
        RECT 8.840 2.080 9.160 2.340 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 15.180 0.085 ;
      RECT 0.660 0.085 0.830 0.545 ;
      RECT 2.350 0.085 2.520 0.545 ;
      RECT 4.575 0.085 4.745 0.545 ;
      RECT 7.940 0.085 8.110 0.545 ;
      RECT 9.365 0.085 9.535 0.545 ;
      RECT 12.040 0.085 12.210 0.545 ;
      RECT 14.160 0.085 14.330 0.545 ;
      RECT 0.175 0.255 0.345 2.295 ;
      RECT 1.150 0.255 1.320 1.075 ;
      RECT 1.830 0.255 2.000 1.565 ;
      RECT 3.475 0.255 3.645 1.565 ;
      RECT 6.145 0.255 6.315 0.335 ;
      RECT 6.785 0.255 6.955 2.145 ;
      RECT 8.370 0.255 8.540 0.995 ;
      RECT 9.840 0.255 10.010 2.155 ;
      RECT 10.415 0.255 10.585 0.335 ;
      RECT 13.620 0.255 13.790 1.565 ;
      RECT 14.785 0.255 14.955 0.715 ;
      RECT 5.580 0.335 6.315 0.505 ;
      RECT 10.415 0.335 11.205 0.505 ;
      RECT 5.580 0.505 5.750 0.715 ;
      RECT 6.145 0.505 6.315 0.585 ;
      RECT 10.415 0.505 10.585 0.585 ;
      RECT 11.035 0.505 11.205 0.715 ;
      RECT 3.815 0.715 5.750 0.885 ;
      RECT 11.035 0.715 12.490 0.885 ;
      RECT 13.965 0.715 14.955 0.885 ;
      RECT 2.170 0.785 2.340 1.325 ;
      RECT 13.280 0.785 13.450 1.395 ;
      RECT 3.815 0.885 3.985 1.395 ;
      RECT 5.580 0.885 5.750 2.375 ;
      RECT 11.035 0.885 11.205 2.375 ;
      RECT 12.320 0.885 12.490 1.395 ;
      RECT 13.965 0.885 14.135 1.395 ;
      RECT 14.785 0.885 14.955 2.375 ;
      RECT 5.920 0.985 6.090 1.145 ;
      RECT 0.515 0.995 0.685 1.075 ;
      RECT 7.125 0.995 7.295 2.375 ;
      RECT 8.370 0.995 8.745 1.325 ;
      RECT 2.650 1.065 2.820 1.395 ;
      RECT 3.130 1.065 3.300 1.565 ;
      RECT 4.295 1.065 4.465 1.395 ;
      RECT 4.775 1.065 4.945 1.565 ;
      RECT 11.840 1.065 12.010 1.565 ;
      RECT 12.800 1.065 12.970 1.395 ;
      RECT 14.445 1.065 14.615 1.970 ;
      RECT 0.515 1.075 1.320 1.245 ;
      RECT 5.920 1.145 6.215 1.315 ;
      RECT 0.515 1.245 0.685 1.325 ;
      RECT 1.150 1.245 1.320 2.295 ;
      RECT 6.045 1.315 6.215 2.050 ;
      RECT 8.370 1.325 8.540 2.295 ;
      RECT 6.445 1.350 6.615 1.680 ;
      RECT 10.205 1.350 10.375 2.050 ;
      RECT 10.690 1.350 10.860 1.680 ;
      RECT 5.240 1.475 5.410 1.810 ;
      RECT 11.375 1.480 11.545 2.050 ;
      RECT 1.830 1.565 3.300 1.735 ;
      RECT 3.475 1.565 4.945 1.735 ;
      RECT 11.840 1.565 13.790 1.735 ;
      RECT 1.830 1.735 2.000 2.375 ;
      RECT 4.075 1.735 4.245 2.295 ;
      RECT 13.040 1.735 13.210 2.295 ;
      RECT 0.660 1.835 0.830 2.635 ;
      RECT 9.365 1.835 9.535 2.635 ;
      RECT 2.935 2.175 3.105 2.635 ;
      RECT 4.575 2.175 4.745 2.635 ;
      RECT 7.940 2.175 8.110 2.635 ;
      RECT 12.040 2.175 12.210 2.635 ;
      RECT 14.160 2.175 14.330 2.635 ;
      RECT 0.000 2.635 15.180 2.805 ;
    LAYER met1 ;
      RECT 13.560 0.380 13.850 0.440 ;
      RECT 6.725 0.395 7.015 0.440 ;
      RECT 6.725 0.440 13.850 0.580 ;
      RECT 6.725 0.580 7.015 0.625 ;
      RECT 13.560 0.580 13.850 0.610 ;
      RECT 12.740 1.115 13.030 1.160 ;
      RECT 13.905 1.115 14.195 1.160 ;
      RECT 12.740 1.160 14.195 1.300 ;
      RECT 12.740 1.300 13.030 1.345 ;
      RECT 13.905 1.300 14.195 1.345 ;
      RECT 0.115 1.445 0.405 1.490 ;
      RECT 5.180 1.445 5.470 1.490 ;
      RECT 6.385 1.445 6.675 1.490 ;
      RECT 10.630 1.445 10.920 1.490 ;
      RECT 0.115 1.490 10.920 1.630 ;
      RECT 0.115 1.630 0.405 1.675 ;
      RECT 5.180 1.630 5.470 1.675 ;
      RECT 6.385 1.630 6.675 1.675 ;
      RECT 10.630 1.630 10.920 1.675 ;
      RECT 1.090 1.770 1.380 1.815 ;
      RECT 5.985 1.770 6.275 1.815 ;
      RECT 10.145 1.770 10.435 1.815 ;
      RECT 11.315 1.770 11.605 1.815 ;
      RECT 7.140 1.790 9.445 1.815 ;
      RECT 1.090 1.815 11.605 1.930 ;
      RECT 1.090 1.930 7.280 1.955 ;
      RECT 9.305 1.930 11.605 1.955 ;
      RECT 1.090 1.955 1.380 2.000 ;
      RECT 5.985 1.955 6.275 2.000 ;
      RECT 10.145 1.955 10.435 2.000 ;
      RECT 11.315 1.955 11.605 2.000 ;
      RECT 5.520 2.095 5.810 2.140 ;
      RECT 7.065 2.095 7.355 2.140 ;
      RECT 5.520 2.140 7.355 2.280 ;
      RECT 5.520 2.280 5.810 2.325 ;
      RECT 7.065 2.280 7.355 2.325 ;
  END
END udm_tffpc_1
END LIBRARY
