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
    ANTENNAGATEAREA 0.637500 ;
    PORT
      LAYER li1 ;
        RECT 0.340 0.995 0.510 1.325 ;
        RECT 1.895 0.995 2.065 1.325 ;
        RECT 6.930 0.995 7.100 1.325 ;
    END
  END CLK
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.418500 ;
    PORT
      LAYER li1 ;
        RECT 9.265 0.995 9.435 1.325 ;
        RECT 10.840 0.995 11.010 1.325 ;
        RECT 12.520 0.995 12.690 1.325 ;
    END
  END PRE_B
  PIN CLR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 5.290 0.995 5.460 1.325 ;
        RECT 9.745 0.995 9.915 1.325 ;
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
        RECT 13.700 0.255 13.870 2.125 ;
        RECT 13.620 2.125 13.950 2.295 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.908550 ;
    PORT
      LAYER li1 ;
        RECT 2.915 0.255 3.085 2.380 ;
        RECT 14.725 0.255 14.895 1.545 ;
        RECT 14.645 1.545 14.975 2.395 ;
        RECT 1.600 1.895 1.930 2.405 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 15.180 0.085 ;
      RECT 0.175 0.085 0.345 0.545 ;
      RECT 1.200 0.085 1.370 0.545 ;
      RECT 4.570 0.085 4.740 0.545 ;
      RECT 8.405 0.085 8.575 0.545 ;
      RECT 9.565 0.085 9.735 0.545 ;
      RECT 10.725 0.085 10.895 0.545 ;
      RECT 12.675 0.085 12.845 0.545 ;
      RECT 13.195 0.085 13.365 0.545 ;
      RECT 14.220 0.085 14.390 0.545 ;
      RECT 0.680 0.255 0.850 1.545 ;
      RECT 2.235 0.255 2.405 1.895 ;
      RECT 3.990 0.255 4.160 1.495 ;
      RECT 5.630 0.255 5.800 1.495 ;
      RECT 7.370 0.255 7.540 1.895 ;
      RECT 8.925 0.255 9.095 2.125 ;
      RECT 10.205 0.255 10.375 2.125 ;
      RECT 11.700 0.255 11.870 1.495 ;
      RECT 1.415 0.995 1.585 1.325 ;
      RECT 2.575 0.995 2.745 1.325 ;
      RECT 3.255 0.995 3.425 1.325 ;
      RECT 4.330 0.995 4.500 1.325 ;
      RECT 4.810 0.995 4.980 1.325 ;
      RECT 5.970 0.995 6.140 1.325 ;
      RECT 6.450 0.995 6.620 1.325 ;
      RECT 7.710 0.995 7.880 1.325 ;
      RECT 8.190 0.995 8.360 1.325 ;
      RECT 11.360 0.995 11.530 1.325 ;
      RECT 12.040 0.995 12.210 1.325 ;
      RECT 13.360 0.995 13.530 1.325 ;
      RECT 14.385 0.995 14.555 1.325 ;
      RECT 0.175 1.495 0.345 2.635 ;
      RECT 3.990 1.495 5.800 1.665 ;
      RECT 11.200 1.495 11.870 1.665 ;
      RECT 14.220 1.495 14.390 2.635 ;
      RECT 0.600 1.545 0.930 2.395 ;
      RECT 5.050 1.665 5.220 1.895 ;
      RECT 11.200 1.665 11.370 1.895 ;
      RECT 3.470 1.835 3.640 2.635 ;
      RECT 3.990 1.835 4.160 2.635 ;
      RECT 6.210 1.835 6.380 2.635 ;
      RECT 10.725 1.835 10.895 2.635 ;
      RECT 12.155 1.835 12.325 2.635 ;
      RECT 2.155 1.895 2.485 2.405 ;
      RECT 4.970 1.895 5.300 2.405 ;
      RECT 7.290 1.895 7.620 2.405 ;
      RECT 7.845 1.895 8.175 2.405 ;
      RECT 11.120 1.895 11.450 2.405 ;
      RECT 8.845 2.125 9.175 2.295 ;
      RECT 10.125 2.125 10.455 2.295 ;
      RECT 9.565 2.175 9.735 2.635 ;
      RECT 13.195 2.175 13.365 2.635 ;
      RECT 0.000 2.635 15.180 2.805 ;
    LAYER met1 ;
      RECT 2.160 0.380 2.480 0.640 ;
      RECT 8.865 0.380 9.155 0.425 ;
      RECT 10.130 0.380 10.450 0.640 ;
      RECT 4.345 0.425 9.155 0.565 ;
      RECT 4.345 0.565 4.485 1.125 ;
      RECT 5.985 0.565 6.125 1.125 ;
      RECT 8.865 0.565 9.155 0.610 ;
      RECT 3.960 0.705 4.190 0.780 ;
      RECT 0.605 0.720 0.925 0.980 ;
      RECT 11.640 0.735 11.930 0.780 ;
      RECT 1.430 0.780 4.190 0.920 ;
      RECT 6.465 0.780 14.540 0.920 ;
      RECT 1.430 0.920 1.570 1.125 ;
      RECT 3.270 0.920 3.410 1.125 ;
      RECT 3.960 0.920 4.190 0.995 ;
      RECT 6.465 0.920 6.605 1.125 ;
      RECT 8.205 0.920 8.345 1.125 ;
      RECT 11.640 0.920 11.930 0.965 ;
      RECT 14.400 0.920 14.540 1.125 ;
      RECT 2.500 1.110 2.820 1.370 ;
      RECT 4.735 1.110 5.055 1.370 ;
      RECT 5.215 1.110 5.535 1.370 ;
      RECT 7.635 1.110 7.955 1.370 ;
      RECT 9.190 1.110 9.510 1.370 ;
      RECT 9.670 1.110 9.990 1.370 ;
      RECT 10.765 1.110 11.085 1.370 ;
      RECT 11.965 1.110 12.285 1.370 ;
      RECT 12.445 1.110 12.765 1.370 ;
      RECT 0.280 1.125 0.570 1.355 ;
      RECT 1.355 1.125 1.645 1.355 ;
      RECT 1.835 1.125 2.125 1.355 ;
      RECT 3.195 1.125 3.485 1.355 ;
      RECT 4.270 1.125 4.560 1.355 ;
      RECT 5.910 1.125 6.200 1.355 ;
      RECT 6.390 1.125 6.680 1.355 ;
      RECT 6.870 1.125 7.160 1.355 ;
      RECT 8.130 1.125 8.420 1.355 ;
      RECT 11.300 1.125 11.590 1.355 ;
      RECT 13.300 1.125 13.590 1.355 ;
      RECT 14.325 1.125 14.615 1.355 ;
      RECT 0.355 1.355 0.495 1.800 ;
      RECT 1.910 1.355 2.050 1.800 ;
      RECT 6.945 1.355 7.085 1.800 ;
      RECT 11.375 1.355 11.515 1.800 ;
      RECT 13.375 1.355 13.515 1.800 ;
      RECT 7.310 1.755 7.600 1.800 ;
      RECT 0.355 1.800 7.085 1.940 ;
      RECT 7.310 1.800 13.515 1.940 ;
      RECT 7.310 1.940 7.600 1.985 ;
      RECT 1.605 2.080 1.925 2.140 ;
      RECT 14.650 2.080 14.970 2.340 ;
      RECT 2.855 2.095 3.145 2.140 ;
      RECT 4.990 2.095 5.280 2.140 ;
      RECT 7.865 2.095 8.155 2.140 ;
      RECT 1.605 2.140 3.145 2.280 ;
      RECT 4.990 2.140 8.155 2.280 ;
      RECT 1.605 2.280 1.925 2.340 ;
      RECT 2.855 2.280 3.145 2.325 ;
      RECT 4.990 2.280 5.280 2.325 ;
      RECT 7.865 2.280 8.155 2.325 ;
    LAYER met2 ;
      RECT 2.160 0.380 2.480 0.440 ;
      RECT 10.130 0.380 10.450 0.440 ;
      RECT 2.160 0.440 4.965 0.580 ;
      RECT 5.305 0.440 9.900 0.580 ;
      RECT 10.130 0.440 12.195 0.580 ;
      RECT 2.160 0.580 2.480 0.640 ;
      RECT 4.825 0.580 4.965 1.110 ;
      RECT 5.305 0.580 5.445 1.110 ;
      RECT 9.760 0.580 9.900 1.110 ;
      RECT 10.130 0.580 10.450 0.640 ;
      RECT 12.055 0.580 12.195 1.110 ;
      RECT 0.605 0.720 0.925 0.980 ;
      RECT 0.695 0.980 0.835 1.790 ;
      RECT 2.500 1.110 2.820 1.370 ;
      RECT 4.735 1.110 5.055 1.370 ;
      RECT 5.215 1.110 5.535 1.370 ;
      RECT 7.635 1.110 7.955 1.370 ;
      RECT 9.190 1.110 9.510 1.370 ;
      RECT 9.670 1.110 9.990 1.370 ;
      RECT 10.765 1.110 11.085 1.370 ;
      RECT 11.965 1.110 12.285 1.370 ;
      RECT 12.445 1.110 12.765 1.370 ;
      RECT 2.590 1.370 2.730 1.790 ;
      RECT 7.725 1.370 7.865 1.790 ;
      RECT 9.280 1.370 9.420 1.790 ;
      RECT 10.855 1.370 10.995 1.790 ;
      RECT 12.535 1.370 12.675 1.790 ;
      RECT 0.695 1.790 7.865 1.930 ;
      RECT 9.280 1.790 12.675 1.930 ;
      RECT 1.605 2.080 1.925 2.140 ;
      RECT 14.650 2.080 14.970 2.140 ;
      RECT 1.605 2.140 14.970 2.280 ;
      RECT 1.605 2.280 1.925 2.340 ;
      RECT 14.650 2.280 14.970 2.340 ;
  END
END udm_tffpc_1
END LIBRARY
