# row_tap_dom abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO row_tap_dom
  CLASS BLOCK ;
  FOREIGN row_tap_dom ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.240 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 7.290 1.370 7.590 1.670 ;
      LAYER Metal2 ;
        RECT 7.340 1.375 7.540 3.090 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 7.590 3.040 ;
    END
  END IN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 7.770 1.370 8.070 1.670 ;
      LAYER Metal2 ;
        RECT 7.820 0.105 8.020 1.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 8.250 1.370 8.550 1.670 ;
      LAYER Metal2 ;
        RECT 8.300 0.105 8.500 1.665 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 8.730 1.370 9.030 1.670 ;
      LAYER Metal2 ;
        RECT 8.780 0.105 8.980 1.665 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.327600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.940 1.535 5.370 1.825 ;
    END
  END CK
  PIN N1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.280800 ;
    ANTENNADIFFAREA 1.065000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.690 2.920 9.850 3.380 ;
        RECT 6.740 2.660 9.850 2.920 ;
        RECT 9.690 2.020 9.850 2.660 ;
        RECT 10.770 2.020 10.930 3.380 ;
        RECT 9.690 1.860 10.930 2.020 ;
        RECT 9.690 0.830 9.850 1.860 ;
        RECT 13.055 1.460 13.350 1.820 ;
      LAYER Metal2 ;
        RECT 9.120 2.640 9.420 3.140 ;
        RECT 13.095 1.500 13.305 3.090 ;
      LAYER Metal3 ;
        RECT 13.050 3.040 13.350 3.045 ;
        RECT 9.120 2.840 13.350 3.040 ;
        RECT 13.050 2.835 13.350 2.840 ;
    END
  END N1
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 13.645 1.800 13.805 3.300 ;
        RECT 13.645 1.500 14.265 1.800 ;
        RECT 13.645 0.460 13.805 1.500 ;
      LAYER Metal2 ;
        RECT 14.055 1.500 14.265 3.090 ;
      LAYER Metal3 ;
        RECT 14.010 3.040 14.400 3.045 ;
        RECT 13.620 2.840 18.240 3.040 ;
        RECT 14.010 2.835 14.400 2.840 ;
    END
  END OUT
  PIN CK1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 0.570 0.340 3.780 ;
        RECT 3.980 0.570 4.180 3.780 ;
        RECT 11.660 0.570 11.860 3.780 ;
        RECT 14.540 0.570 14.740 3.780 ;
        RECT 0.135 0.270 0.345 0.570 ;
        RECT 3.975 0.270 4.185 0.570 ;
        RECT 11.655 0.270 11.865 0.570 ;
        RECT 14.535 0.270 14.745 0.570 ;
        RECT 0.140 0.000 0.340 0.270 ;
        RECT 3.980 0.000 4.180 0.270 ;
        RECT 11.660 0.000 11.860 0.270 ;
        RECT 14.540 0.000 14.740 0.270 ;
      LAYER Metal3 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 3.930 0.520 4.230 0.525 ;
        RECT 11.610 0.520 11.910 0.525 ;
        RECT 14.490 0.520 14.790 0.525 ;
        RECT 0.000 0.320 18.240 0.520 ;
        RECT 0.090 0.315 0.390 0.320 ;
        RECT 3.930 0.315 4.230 0.320 ;
        RECT 11.610 0.315 11.910 0.320 ;
        RECT 14.490 0.315 14.790 0.320 ;
    END
  END CK1
  PIN CK2
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 1.410 0.820 3.780 ;
        RECT 4.460 1.410 4.660 3.780 ;
        RECT 12.140 1.410 12.340 3.780 ;
        RECT 15.020 1.410 15.220 3.780 ;
        RECT 0.615 1.110 0.825 1.410 ;
        RECT 4.455 1.110 4.665 1.410 ;
        RECT 12.135 1.110 12.345 1.410 ;
        RECT 15.015 1.110 15.225 1.410 ;
        RECT 0.620 0.000 0.820 1.110 ;
        RECT 4.460 0.000 4.660 1.110 ;
        RECT 12.140 0.000 12.340 1.110 ;
        RECT 15.020 0.000 15.220 1.110 ;
      LAYER Metal3 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 4.410 1.360 4.710 1.365 ;
        RECT 12.090 1.360 12.390 1.365 ;
        RECT 14.970 1.360 15.270 1.365 ;
        RECT 0.000 1.160 18.240 1.360 ;
        RECT 0.570 1.155 0.870 1.160 ;
        RECT 4.410 1.155 4.710 1.160 ;
        RECT 12.090 1.155 12.390 1.160 ;
        RECT 14.970 1.155 15.270 1.160 ;
    END
  END CK2
  PIN CK3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 1.100 2.250 1.300 3.780 ;
        RECT 4.940 2.250 5.140 3.780 ;
        RECT 12.620 2.250 12.820 3.780 ;
        RECT 15.500 2.250 15.700 3.780 ;
        RECT 1.095 1.950 1.305 2.250 ;
        RECT 4.935 1.950 5.145 2.250 ;
        RECT 12.615 1.950 12.825 2.250 ;
        RECT 15.495 1.950 15.705 2.250 ;
        RECT 1.100 0.000 1.300 1.950 ;
        RECT 4.940 0.000 5.140 1.950 ;
        RECT 12.620 0.000 12.820 1.950 ;
        RECT 15.500 0.000 15.700 1.950 ;
      LAYER Metal3 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 4.890 2.200 5.190 2.205 ;
        RECT 12.570 2.200 12.870 2.205 ;
        RECT 15.450 2.200 15.750 2.205 ;
        RECT 0.000 2.000 18.240 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
        RECT 4.890 1.995 5.190 2.000 ;
        RECT 12.570 1.995 12.870 2.000 ;
        RECT 15.450 1.995 15.750 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 18.240 3.780 ;
        RECT 0.500 3.260 3.340 3.560 ;
        RECT 4.340 3.260 4.940 3.560 ;
        RECT 5.350 2.220 5.510 3.560 ;
        RECT 6.400 2.220 6.560 3.560 ;
        RECT 10.230 2.220 10.390 3.560 ;
        RECT 12.020 3.260 12.620 3.560 ;
        RECT 13.105 2.220 13.265 3.560 ;
        RECT 14.900 3.260 17.740 3.560 ;
      LAYER Metal2 ;
        RECT 1.610 3.415 3.435 3.780 ;
        RECT 16.010 3.415 17.835 3.780 ;
        RECT 2.805 2.370 3.435 3.415 ;
        RECT 17.205 2.370 17.835 3.415 ;
      LAYER Metal3 ;
        RECT 2.760 2.415 3.480 2.625 ;
        RECT 17.160 2.415 17.880 2.625 ;
      LAYER Metal4 ;
        RECT 2.805 0.000 3.435 3.780 ;
        RECT 17.205 0.000 17.835 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.220 3.340 0.385 ;
        RECT 4.340 0.220 4.940 0.385 ;
        RECT 5.350 0.220 5.510 1.090 ;
        RECT 6.430 0.220 6.590 0.750 ;
        RECT 7.770 0.220 8.070 0.310 ;
        RECT 8.250 0.220 8.550 0.310 ;
        RECT 8.730 0.220 9.030 0.310 ;
        RECT 10.230 0.220 10.390 1.390 ;
        RECT 12.020 0.220 12.620 0.385 ;
        RECT 13.105 0.220 13.265 1.160 ;
        RECT 14.900 0.220 17.740 0.385 ;
        RECT 0.000 0.000 18.240 0.220 ;
      LAYER Metal2 ;
        RECT 1.845 0.365 2.475 0.990 ;
        RECT 16.245 0.365 16.875 0.990 ;
        RECT 1.610 0.000 3.080 0.365 ;
        RECT 16.010 0.000 17.480 0.365 ;
      LAYER Metal3 ;
        RECT 1.800 0.735 2.520 0.945 ;
        RECT 16.200 0.735 16.920 0.945 ;
      LAYER Metal4 ;
        RECT 1.845 0.000 2.475 3.780 ;
        RECT 16.245 0.000 16.875 3.780 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 18.240 0.940 ;
        RECT 0.000 1.580 18.240 1.780 ;
        RECT 0.000 2.420 18.240 2.620 ;
      LAYER GatPoly ;
        RECT 9.975 3.400 10.105 3.580 ;
        RECT 10.515 3.400 10.645 3.580 ;
        RECT 9.975 2.090 10.105 2.200 ;
        RECT 10.515 2.090 10.645 2.200 ;
        RECT 9.230 1.790 10.645 2.090 ;
        RECT 9.975 1.410 10.105 1.790 ;
        RECT 9.975 0.720 10.105 0.810 ;
        RECT 9.770 0.420 10.105 0.720 ;
      LAYER Metal1 ;
        RECT 5.890 2.020 6.050 2.480 ;
        RECT 6.940 2.020 7.100 2.480 ;
        RECT 5.890 1.860 9.510 2.020 ;
        RECT 5.890 1.030 9.290 1.190 ;
        RECT 5.890 0.930 6.050 1.030 ;
        RECT 6.970 0.930 7.130 1.030 ;
        RECT 8.050 0.930 8.210 1.030 ;
        RECT 9.130 0.930 9.290 1.030 ;
        RECT 7.510 0.650 7.670 0.750 ;
        RECT 8.590 0.650 8.750 0.750 ;
        RECT 7.510 0.490 10.050 0.650 ;
  END
END row_tap_dom
END LIBRARY

