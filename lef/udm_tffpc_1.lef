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
    ANTENNAGATEAREA 0.585000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 0.995 0.685 1.325 ;
        RECT 1.475 0.995 1.645 1.325 ;
        RECT 6.510 0.995 6.680 1.325 ;
      LAYER met1 ;
        RECT 0.455 1.125 0.745 1.355 ;
        RECT 1.415 1.125 1.705 1.355 ;
        RECT 6.450 1.125 6.740 1.355 ;
        RECT 0.530 1.355 0.670 1.800 ;
        RECT 1.490 1.355 1.630 1.800 ;
        RECT 6.525 1.355 6.665 1.800 ;
        RECT 0.530 1.800 6.665 1.940 ;
    END
  END CLK
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.418500 ;
    PORT
      LAYER li1 ;
        RECT 8.845 0.995 9.015 1.325 ;
        RECT 10.420 0.995 10.590 1.325 ;
        RECT 12.100 0.995 12.270 1.325 ;
      LAYER met2 ;
        RECT 8.770 1.110 9.090 1.370 ;
        RECT 10.345 1.110 10.665 1.370 ;
        RECT 12.025 1.110 12.345 1.370 ;
        RECT 8.860 1.370 9.000 1.790 ;
        RECT 10.435 1.370 10.575 1.790 ;
        RECT 12.115 1.370 12.255 1.790 ;
        RECT 8.860 1.790 12.255 1.930 ;
    END
  END PRE_B
  PIN CLR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 4.870 0.995 5.040 1.325 ;
        RECT 9.325 0.995 9.495 1.325 ;
      LAYER met2 ;
        RECT 4.885 0.440 9.480 0.580 ;
        RECT 4.885 0.580 5.025 1.110 ;
        RECT 9.340 0.580 9.480 1.110 ;
        RECT 4.795 1.110 5.115 1.370 ;
        RECT 9.250 1.110 9.570 1.370 ;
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
    ANTENNADIFFAREA 0.363800 ;
    PORT
      LAYER li1 ;
        RECT 13.280 0.255 13.450 2.125 ;
        RECT 13.200 2.125 13.530 2.295 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.410750 ;
    PORT
      LAYER li1 ;
        RECT 14.710 0.255 14.880 1.545 ;
        RECT 14.630 1.545 14.960 2.395 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 15.180 0.085 ;
      RECT 0.755 0.085 0.925 0.545 ;
      RECT 4.150 0.085 4.320 0.545 ;
      RECT 7.985 0.085 8.155 0.545 ;
      RECT 9.145 0.085 9.315 0.545 ;
      RECT 10.305 0.085 10.475 0.545 ;
      RECT 12.255 0.085 12.425 0.545 ;
      RECT 12.775 0.085 12.945 0.545 ;
      RECT 14.255 0.085 14.425 0.545 ;
      RECT 0.175 0.255 0.345 1.895 ;
      RECT 1.815 0.255 1.985 1.895 ;
      RECT 2.495 0.255 2.665 2.380 ;
      RECT 3.570 0.255 3.740 1.495 ;
      RECT 5.210 0.255 5.380 1.495 ;
      RECT 6.950 0.255 7.120 1.895 ;
      RECT 8.505 0.255 8.675 2.125 ;
      RECT 9.785 0.255 9.955 2.125 ;
      RECT 11.280 0.255 11.450 1.495 ;
      RECT 13.800 0.255 13.970 1.545 ;
      RECT 0.995 0.995 1.165 1.325 ;
      RECT 2.155 0.995 2.325 1.325 ;
      RECT 2.835 0.995 3.005 1.325 ;
      RECT 3.910 0.995 4.080 1.325 ;
      RECT 4.390 0.995 4.560 1.325 ;
      RECT 5.550 0.995 5.720 1.325 ;
      RECT 6.030 0.995 6.200 1.325 ;
      RECT 7.290 0.995 7.460 1.325 ;
      RECT 7.770 0.995 7.940 1.325 ;
      RECT 10.940 0.995 11.110 1.325 ;
      RECT 11.620 0.995 11.790 1.325 ;
      RECT 12.940 0.995 13.110 1.325 ;
      RECT 14.255 0.995 14.425 1.325 ;
      RECT 3.570 1.495 5.380 1.665 ;
      RECT 10.780 1.495 11.450 1.665 ;
      RECT 14.255 1.495 14.425 2.635 ;
      RECT 13.720 1.545 14.050 2.395 ;
      RECT 4.630 1.665 4.800 1.895 ;
      RECT 10.780 1.665 10.950 1.895 ;
      RECT 0.730 1.835 0.900 2.635 ;
      RECT 3.050 1.835 3.220 2.635 ;
      RECT 3.570 1.835 3.740 2.635 ;
      RECT 5.790 1.835 5.960 2.635 ;
      RECT 10.305 1.835 10.475 2.635 ;
      RECT 11.735 1.835 11.905 2.635 ;
      RECT 0.095 1.895 0.425 2.405 ;
      RECT 1.180 1.895 1.510 2.405 ;
      RECT 1.735 1.895 2.065 2.405 ;
      RECT 4.550 1.895 4.880 2.405 ;
      RECT 6.870 1.895 7.200 2.405 ;
      RECT 7.425 1.895 7.755 2.405 ;
      RECT 10.700 1.895 11.030 2.405 ;
      RECT 8.425 2.125 8.755 2.295 ;
      RECT 9.705 2.125 10.035 2.295 ;
      RECT 9.145 2.175 9.315 2.635 ;
      RECT 12.775 2.175 12.945 2.635 ;
      RECT 0.000 2.635 15.180 2.805 ;
    LAYER met1 ;
      RECT 1.740 0.380 2.060 0.640 ;
      RECT 8.445 0.380 8.735 0.425 ;
      RECT 9.710 0.380 10.030 0.640 ;
      RECT 3.925 0.425 8.735 0.565 ;
      RECT 3.925 0.565 4.065 1.125 ;
      RECT 5.565 0.565 5.705 1.125 ;
      RECT 8.445 0.565 8.735 0.610 ;
      RECT 3.540 0.705 3.770 0.780 ;
      RECT 0.100 0.720 0.420 0.980 ;
      RECT 11.220 0.735 11.510 0.780 ;
      RECT 1.010 0.780 3.770 0.920 ;
      RECT 6.045 0.780 14.410 0.920 ;
      RECT 1.010 0.920 1.150 1.125 ;
      RECT 2.850 0.920 2.990 1.125 ;
      RECT 3.540 0.920 3.770 0.995 ;
      RECT 6.045 0.920 6.185 1.125 ;
      RECT 7.785 0.920 7.925 1.125 ;
      RECT 11.220 0.920 11.510 0.965 ;
      RECT 14.270 0.920 14.410 1.125 ;
      RECT 2.080 1.110 2.400 1.370 ;
      RECT 4.315 1.110 4.635 1.370 ;
      RECT 4.795 1.110 5.115 1.370 ;
      RECT 7.215 1.110 7.535 1.370 ;
      RECT 8.770 1.110 9.090 1.370 ;
      RECT 9.250 1.110 9.570 1.370 ;
      RECT 10.345 1.110 10.665 1.370 ;
      RECT 11.545 1.110 11.865 1.370 ;
      RECT 12.025 1.110 12.345 1.370 ;
      RECT 0.935 1.125 1.225 1.355 ;
      RECT 2.775 1.125 3.065 1.355 ;
      RECT 3.850 1.125 4.140 1.355 ;
      RECT 5.490 1.125 5.780 1.355 ;
      RECT 5.970 1.125 6.260 1.355 ;
      RECT 7.710 1.125 8.000 1.355 ;
      RECT 10.880 1.125 11.170 1.355 ;
      RECT 12.880 1.125 13.170 1.355 ;
      RECT 14.195 1.125 14.485 1.355 ;
      RECT 10.955 1.355 11.095 1.800 ;
      RECT 12.955 1.355 13.095 1.800 ;
      RECT 6.890 1.755 7.180 1.800 ;
      RECT 6.890 1.800 13.095 1.940 ;
      RECT 6.890 1.940 7.180 1.985 ;
      RECT 1.185 2.080 1.505 2.140 ;
      RECT 13.725 2.080 14.045 2.340 ;
      RECT 2.435 2.095 2.725 2.140 ;
      RECT 4.570 2.095 4.860 2.140 ;
      RECT 7.445 2.095 7.735 2.140 ;
      RECT 1.185 2.140 2.725 2.280 ;
      RECT 4.570 2.140 7.735 2.280 ;
      RECT 1.185 2.280 1.505 2.340 ;
      RECT 2.435 2.280 2.725 2.325 ;
      RECT 4.570 2.280 4.860 2.325 ;
      RECT 7.445 2.280 7.735 2.325 ;
    LAYER met2 ;
      RECT 1.740 0.380 2.060 0.440 ;
      RECT 9.710 0.380 10.030 0.440 ;
      RECT 1.740 0.440 4.545 0.580 ;
      RECT 9.710 0.440 11.775 0.580 ;
      RECT 1.740 0.580 2.060 0.640 ;
      RECT 4.405 0.580 4.545 1.110 ;
      RECT 9.710 0.580 10.030 0.640 ;
      RECT 11.635 0.580 11.775 1.110 ;
      RECT 0.100 0.720 0.420 0.980 ;
      RECT 0.190 0.980 0.330 1.790 ;
      RECT 2.080 1.110 2.400 1.370 ;
      RECT 4.315 1.110 4.635 1.370 ;
      RECT 7.215 1.110 7.535 1.370 ;
      RECT 11.545 1.110 11.865 1.370 ;
      RECT 2.170 1.370 2.310 1.790 ;
      RECT 7.305 1.370 7.445 1.790 ;
      RECT 0.190 1.790 7.445 1.930 ;
      RECT 1.185 2.080 1.505 2.140 ;
      RECT 13.725 2.080 14.045 2.140 ;
      RECT 1.185 2.140 14.045 2.280 ;
      RECT 1.185 2.280 1.505 2.340 ;
      RECT 13.725 2.280 14.045 2.340 ;
  END
END udm_tffpc_1
END LIBRARY
