# row_tap_clkdrv3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO row_tap_clkdrv3
  CLASS BLOCK ;
  FOREIGN row_tap_clkdrv3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 60.000 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241800 ;
    PORT
      LAYER Metal1 ;
        RECT 54.815 1.460 55.110 1.820 ;
      LAYER Metal2 ;
        RECT 54.855 1.500 55.065 3.090 ;
      LAYER Metal3 ;
        RECT 54.810 3.040 55.110 3.045 ;
        RECT 0.000 2.840 55.110 3.040 ;
        RECT 54.810 2.835 55.110 2.840 ;
    END
  END IN
  PIN PH1
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 1.638000 ;
    PORT
      LAYER Metal1 ;
        RECT 10.650 1.330 10.950 1.630 ;
      LAYER Metal2 ;
        RECT 10.700 0.105 10.900 1.625 ;
    END
  END PH1
  PIN PH2
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 1.638000 ;
    PORT
      LAYER Metal1 ;
        RECT 26.970 1.330 27.270 1.630 ;
      LAYER Metal2 ;
        RECT 27.020 0.105 27.220 1.625 ;
    END
  END PH2
  PIN PH3
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 1.638000 ;
    PORT
      LAYER Metal1 ;
        RECT 43.290 1.330 43.590 1.630 ;
      LAYER Metal2 ;
        RECT 43.340 0.105 43.540 1.625 ;
    END
  END PH3
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.660300 ;
    PORT
      LAYER Metal1 ;
        RECT 55.405 1.800 55.565 3.300 ;
        RECT 55.405 1.500 56.025 1.800 ;
        RECT 55.405 0.460 55.565 1.500 ;
      LAYER Metal2 ;
        RECT 55.815 1.500 56.025 3.090 ;
      LAYER Metal3 ;
        RECT 55.770 3.040 56.160 3.045 ;
        RECT 55.380 2.840 60.000 3.040 ;
        RECT 55.770 2.835 56.160 2.840 ;
    END
  END OUT
  PIN CK1
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 8.179500 ;
    PORT
      LAYER Metal1 ;
        RECT 5.965 0.690 6.125 3.380 ;
        RECT 7.045 0.690 7.205 3.380 ;
        RECT 8.125 0.690 8.285 3.380 ;
        RECT 9.205 0.690 9.365 3.380 ;
        RECT 10.285 0.690 10.445 3.380 ;
        RECT 15.650 0.690 15.810 3.380 ;
        RECT 16.730 0.690 16.890 3.380 ;
        RECT 17.810 0.690 17.970 3.380 ;
        RECT 18.890 0.690 19.050 3.380 ;
        RECT 19.970 0.690 20.130 3.380 ;
        RECT 5.940 0.400 6.150 0.690 ;
        RECT 7.020 0.400 7.230 0.690 ;
        RECT 8.100 0.400 8.310 0.690 ;
        RECT 9.180 0.400 9.390 0.690 ;
        RECT 10.260 0.400 10.470 0.690 ;
        RECT 15.625 0.400 15.835 0.690 ;
        RECT 16.705 0.400 16.915 0.690 ;
        RECT 17.785 0.400 17.995 0.690 ;
        RECT 18.865 0.400 19.075 0.690 ;
        RECT 19.945 0.400 20.155 0.690 ;
      LAYER Metal2 ;
        RECT 0.140 0.570 0.340 3.780 ;
        RECT 3.980 0.570 4.180 3.780 ;
        RECT 0.135 0.270 0.345 0.570 ;
        RECT 3.975 0.270 4.185 0.570 ;
        RECT 5.940 0.275 6.150 0.965 ;
        RECT 7.020 0.275 7.230 0.965 ;
        RECT 8.100 0.275 8.310 0.965 ;
        RECT 9.180 0.275 9.390 0.965 ;
        RECT 10.260 0.275 10.470 0.965 ;
        RECT 15.625 0.275 15.835 0.965 ;
        RECT 16.705 0.275 16.915 0.965 ;
        RECT 17.785 0.275 17.995 0.965 ;
        RECT 18.865 0.275 19.075 0.965 ;
        RECT 19.945 0.275 20.155 0.965 ;
        RECT 53.420 0.570 53.620 3.780 ;
        RECT 56.300 0.570 56.500 3.780 ;
        RECT 53.415 0.270 53.625 0.570 ;
        RECT 56.295 0.270 56.505 0.570 ;
        RECT 0.140 0.000 0.340 0.270 ;
        RECT 3.980 0.000 4.180 0.270 ;
        RECT 53.420 0.000 53.620 0.270 ;
        RECT 56.300 0.000 56.500 0.270 ;
      LAYER Metal3 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 3.930 0.520 4.230 0.525 ;
        RECT 5.900 0.520 6.190 0.525 ;
        RECT 6.980 0.520 7.270 0.525 ;
        RECT 8.060 0.520 8.350 0.525 ;
        RECT 9.140 0.520 9.430 0.525 ;
        RECT 10.220 0.520 10.510 0.525 ;
        RECT 15.585 0.520 15.875 0.525 ;
        RECT 16.665 0.520 16.955 0.525 ;
        RECT 17.745 0.520 18.035 0.525 ;
        RECT 18.825 0.520 19.115 0.525 ;
        RECT 19.905 0.520 20.195 0.525 ;
        RECT 53.370 0.520 53.670 0.525 ;
        RECT 56.250 0.520 56.550 0.525 ;
        RECT 0.000 0.320 60.000 0.520 ;
        RECT 0.090 0.315 0.390 0.320 ;
        RECT 3.930 0.315 4.230 0.320 ;
        RECT 5.900 0.315 6.190 0.320 ;
        RECT 6.980 0.315 7.270 0.320 ;
        RECT 8.060 0.315 8.350 0.320 ;
        RECT 9.140 0.315 9.430 0.320 ;
        RECT 10.220 0.315 10.510 0.320 ;
        RECT 15.585 0.315 15.875 0.320 ;
        RECT 16.665 0.315 16.955 0.320 ;
        RECT 17.745 0.315 18.035 0.320 ;
        RECT 18.825 0.315 19.115 0.320 ;
        RECT 19.905 0.315 20.195 0.320 ;
        RECT 53.370 0.315 53.670 0.320 ;
        RECT 56.250 0.315 56.550 0.320 ;
    END
  END CK1
  PIN CK2
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 8.179500 ;
    PORT
      LAYER Metal1 ;
        RECT 22.285 1.405 22.445 3.380 ;
        RECT 23.365 1.405 23.525 3.380 ;
        RECT 24.445 1.405 24.605 3.380 ;
        RECT 25.525 1.405 25.685 3.380 ;
        RECT 26.605 1.405 26.765 3.380 ;
        RECT 31.970 1.405 32.130 3.380 ;
        RECT 33.050 1.405 33.210 3.380 ;
        RECT 34.130 1.405 34.290 3.380 ;
        RECT 35.210 1.405 35.370 3.380 ;
        RECT 36.290 1.405 36.450 3.380 ;
        RECT 22.260 1.115 22.470 1.405 ;
        RECT 23.340 1.115 23.550 1.405 ;
        RECT 24.420 1.115 24.630 1.405 ;
        RECT 25.500 1.115 25.710 1.405 ;
        RECT 26.580 1.115 26.790 1.405 ;
        RECT 31.945 1.115 32.155 1.405 ;
        RECT 33.025 1.115 33.235 1.405 ;
        RECT 34.105 1.115 34.315 1.405 ;
        RECT 35.185 1.115 35.395 1.405 ;
        RECT 36.265 1.115 36.475 1.405 ;
        RECT 22.285 0.400 22.445 1.115 ;
        RECT 23.365 0.400 23.525 1.115 ;
        RECT 24.445 0.400 24.605 1.115 ;
        RECT 25.525 0.400 25.685 1.115 ;
        RECT 26.605 0.400 26.765 1.115 ;
        RECT 31.970 0.400 32.130 1.115 ;
        RECT 33.050 0.400 33.210 1.115 ;
        RECT 34.130 0.400 34.290 1.115 ;
        RECT 35.210 0.400 35.370 1.115 ;
        RECT 36.290 0.400 36.450 1.115 ;
      LAYER Metal2 ;
        RECT 0.620 1.410 0.820 3.780 ;
        RECT 4.460 1.410 4.660 3.780 ;
        RECT 0.615 1.110 0.825 1.410 ;
        RECT 4.455 1.110 4.665 1.410 ;
        RECT 22.260 1.115 22.470 1.805 ;
        RECT 23.340 1.115 23.550 1.805 ;
        RECT 24.420 1.115 24.630 1.805 ;
        RECT 25.500 1.115 25.710 1.805 ;
        RECT 26.580 1.115 26.790 1.805 ;
        RECT 31.945 1.115 32.155 1.805 ;
        RECT 33.025 1.115 33.235 1.805 ;
        RECT 34.105 1.115 34.315 1.805 ;
        RECT 35.185 1.115 35.395 1.805 ;
        RECT 36.265 1.115 36.475 1.805 ;
        RECT 53.900 1.410 54.100 3.780 ;
        RECT 56.780 1.410 56.980 3.780 ;
        RECT 53.895 1.110 54.105 1.410 ;
        RECT 56.775 1.110 56.985 1.410 ;
        RECT 0.620 0.000 0.820 1.110 ;
        RECT 4.460 0.000 4.660 1.110 ;
        RECT 53.900 0.000 54.100 1.110 ;
        RECT 56.780 0.000 56.980 1.110 ;
      LAYER Metal3 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 4.410 1.360 4.710 1.365 ;
        RECT 22.220 1.360 22.510 1.365 ;
        RECT 23.300 1.360 23.590 1.365 ;
        RECT 24.380 1.360 24.670 1.365 ;
        RECT 25.460 1.360 25.750 1.365 ;
        RECT 26.540 1.360 26.830 1.365 ;
        RECT 31.905 1.360 32.195 1.365 ;
        RECT 32.985 1.360 33.275 1.365 ;
        RECT 34.065 1.360 34.355 1.365 ;
        RECT 35.145 1.360 35.435 1.365 ;
        RECT 36.225 1.360 36.515 1.365 ;
        RECT 53.850 1.360 54.150 1.365 ;
        RECT 56.730 1.360 57.030 1.365 ;
        RECT 0.000 1.160 60.000 1.360 ;
        RECT 0.570 1.155 0.870 1.160 ;
        RECT 4.410 1.155 4.710 1.160 ;
        RECT 22.220 1.155 22.510 1.160 ;
        RECT 23.300 1.155 23.590 1.160 ;
        RECT 24.380 1.155 24.670 1.160 ;
        RECT 25.460 1.155 25.750 1.160 ;
        RECT 26.540 1.155 26.830 1.160 ;
        RECT 31.905 1.155 32.195 1.160 ;
        RECT 32.985 1.155 33.275 1.160 ;
        RECT 34.065 1.155 34.355 1.160 ;
        RECT 35.145 1.155 35.435 1.160 ;
        RECT 36.225 1.155 36.515 1.160 ;
        RECT 53.850 1.155 54.150 1.160 ;
        RECT 56.730 1.155 57.030 1.160 ;
    END
  END CK2
  PIN CK3
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 8.179500 ;
    PORT
      LAYER Metal1 ;
        RECT 38.605 2.245 38.765 3.380 ;
        RECT 39.685 2.245 39.845 3.380 ;
        RECT 40.765 2.245 40.925 3.380 ;
        RECT 41.845 2.245 42.005 3.380 ;
        RECT 42.925 2.245 43.085 3.380 ;
        RECT 48.290 2.245 48.450 3.380 ;
        RECT 49.370 2.245 49.530 3.380 ;
        RECT 50.450 2.245 50.610 3.380 ;
        RECT 51.530 2.245 51.690 3.380 ;
        RECT 52.610 2.245 52.770 3.380 ;
        RECT 38.580 1.955 38.790 2.245 ;
        RECT 39.660 1.955 39.870 2.245 ;
        RECT 40.740 1.955 40.950 2.245 ;
        RECT 41.820 1.955 42.030 2.245 ;
        RECT 42.900 1.955 43.110 2.245 ;
        RECT 48.265 1.955 48.475 2.245 ;
        RECT 49.345 1.955 49.555 2.245 ;
        RECT 50.425 1.955 50.635 2.245 ;
        RECT 51.505 1.955 51.715 2.245 ;
        RECT 52.585 1.955 52.795 2.245 ;
        RECT 38.605 0.400 38.765 1.955 ;
        RECT 39.685 0.400 39.845 1.955 ;
        RECT 40.765 0.400 40.925 1.955 ;
        RECT 41.845 0.400 42.005 1.955 ;
        RECT 42.925 0.400 43.085 1.955 ;
        RECT 48.290 0.400 48.450 1.955 ;
        RECT 49.370 0.400 49.530 1.955 ;
        RECT 50.450 0.400 50.610 1.955 ;
        RECT 51.530 0.400 51.690 1.955 ;
        RECT 52.610 0.400 52.770 1.955 ;
      LAYER Metal2 ;
        RECT 1.100 2.250 1.300 3.780 ;
        RECT 4.940 2.250 5.140 3.780 ;
        RECT 54.380 2.250 54.580 3.780 ;
        RECT 57.260 2.250 57.460 3.780 ;
        RECT 1.095 1.950 1.305 2.250 ;
        RECT 4.935 1.950 5.145 2.250 ;
        RECT 1.100 0.000 1.300 1.950 ;
        RECT 4.940 0.000 5.140 1.950 ;
        RECT 38.580 1.555 38.790 2.245 ;
        RECT 39.660 1.555 39.870 2.245 ;
        RECT 40.740 1.555 40.950 2.245 ;
        RECT 41.820 1.555 42.030 2.245 ;
        RECT 42.900 1.555 43.110 2.245 ;
        RECT 48.265 1.555 48.475 2.245 ;
        RECT 49.345 1.555 49.555 2.245 ;
        RECT 50.425 1.555 50.635 2.245 ;
        RECT 51.505 1.555 51.715 2.245 ;
        RECT 52.585 1.555 52.795 2.245 ;
        RECT 54.375 1.950 54.585 2.250 ;
        RECT 57.255 1.950 57.465 2.250 ;
        RECT 54.380 0.000 54.580 1.950 ;
        RECT 57.260 0.000 57.460 1.950 ;
      LAYER Metal3 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 4.890 2.200 5.190 2.205 ;
        RECT 38.540 2.200 38.830 2.205 ;
        RECT 39.620 2.200 39.910 2.205 ;
        RECT 40.700 2.200 40.990 2.205 ;
        RECT 41.780 2.200 42.070 2.205 ;
        RECT 42.860 2.200 43.150 2.205 ;
        RECT 48.225 2.200 48.515 2.205 ;
        RECT 49.305 2.200 49.595 2.205 ;
        RECT 50.385 2.200 50.675 2.205 ;
        RECT 51.465 2.200 51.755 2.205 ;
        RECT 52.545 2.200 52.835 2.205 ;
        RECT 54.330 2.200 54.630 2.205 ;
        RECT 57.210 2.200 57.510 2.205 ;
        RECT 0.000 2.000 60.000 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
        RECT 4.890 1.995 5.190 2.000 ;
        RECT 38.540 1.995 38.830 2.000 ;
        RECT 39.620 1.995 39.910 2.000 ;
        RECT 40.700 1.995 40.990 2.000 ;
        RECT 41.780 1.995 42.070 2.000 ;
        RECT 42.860 1.995 43.150 2.000 ;
        RECT 48.225 1.995 48.515 2.000 ;
        RECT 49.305 1.995 49.595 2.000 ;
        RECT 50.385 1.995 50.675 2.000 ;
        RECT 51.465 1.995 51.755 2.000 ;
        RECT 52.545 1.995 52.835 2.000 ;
        RECT 54.330 1.995 54.630 2.000 ;
        RECT 57.210 1.995 57.510 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 60.000 3.780 ;
        RECT 0.500 3.260 3.340 3.560 ;
        RECT 4.340 3.260 4.930 3.560 ;
        RECT 5.425 2.220 5.585 3.560 ;
        RECT 6.505 2.220 6.665 3.560 ;
        RECT 7.585 2.220 7.745 3.560 ;
        RECT 8.665 2.220 8.825 3.560 ;
        RECT 9.745 2.220 9.905 3.560 ;
        RECT 11.130 3.455 12.720 3.560 ;
        RECT 11.130 2.220 11.290 3.455 ;
        RECT 12.210 2.220 12.370 3.455 ;
        RECT 13.290 2.220 13.450 3.560 ;
        RECT 14.370 2.220 14.530 3.560 ;
        RECT 15.110 2.220 15.270 3.560 ;
        RECT 16.190 2.220 16.350 3.560 ;
        RECT 17.270 2.220 17.430 3.560 ;
        RECT 18.350 2.220 18.510 3.560 ;
        RECT 19.430 2.220 19.590 3.560 ;
        RECT 20.640 3.260 21.230 3.560 ;
        RECT 21.745 2.220 21.905 3.560 ;
        RECT 22.825 2.220 22.985 3.560 ;
        RECT 23.905 2.220 24.065 3.560 ;
        RECT 24.985 2.220 25.145 3.560 ;
        RECT 26.065 2.220 26.225 3.560 ;
        RECT 27.450 3.455 29.040 3.560 ;
        RECT 27.450 2.220 27.610 3.455 ;
        RECT 28.530 2.220 28.690 3.455 ;
        RECT 29.610 2.220 29.770 3.560 ;
        RECT 30.690 2.220 30.850 3.560 ;
        RECT 31.430 2.220 31.590 3.560 ;
        RECT 32.510 2.220 32.670 3.560 ;
        RECT 33.590 2.220 33.750 3.560 ;
        RECT 34.670 2.220 34.830 3.560 ;
        RECT 35.750 2.220 35.910 3.560 ;
        RECT 36.965 3.260 37.555 3.560 ;
        RECT 38.065 2.220 38.225 3.560 ;
        RECT 39.145 2.220 39.305 3.560 ;
        RECT 40.225 2.220 40.385 3.560 ;
        RECT 41.305 2.220 41.465 3.560 ;
        RECT 42.385 2.220 42.545 3.560 ;
        RECT 43.770 3.455 45.360 3.560 ;
        RECT 43.770 2.220 43.930 3.455 ;
        RECT 44.850 2.220 45.010 3.455 ;
        RECT 45.930 2.220 46.090 3.560 ;
        RECT 47.010 2.220 47.170 3.560 ;
        RECT 47.750 2.220 47.910 3.560 ;
        RECT 48.830 2.220 48.990 3.560 ;
        RECT 49.910 2.220 50.070 3.560 ;
        RECT 50.990 2.220 51.150 3.560 ;
        RECT 52.070 2.220 52.230 3.560 ;
        RECT 53.780 3.260 54.380 3.560 ;
        RECT 54.865 2.220 55.025 3.560 ;
        RECT 56.660 3.260 59.500 3.560 ;
      LAYER Metal2 ;
        RECT 1.610 3.415 3.435 3.780 ;
        RECT 11.210 3.415 13.035 3.780 ;
        RECT 27.530 3.415 29.355 3.780 ;
        RECT 43.850 3.415 45.675 3.780 ;
        RECT 57.770 3.415 59.595 3.780 ;
        RECT 2.805 2.370 3.435 3.415 ;
        RECT 12.405 2.370 13.035 3.415 ;
        RECT 28.725 2.370 29.355 3.415 ;
        RECT 45.045 2.370 45.675 3.415 ;
        RECT 58.965 2.370 59.595 3.415 ;
      LAYER Metal3 ;
        RECT 2.760 2.415 3.480 2.625 ;
        RECT 12.360 2.415 13.080 2.625 ;
        RECT 28.680 2.415 29.400 2.625 ;
        RECT 45.000 2.415 45.720 2.625 ;
        RECT 58.920 2.415 59.640 2.625 ;
      LAYER Metal4 ;
        RECT 2.805 0.000 3.435 3.780 ;
        RECT 12.405 0.000 13.035 3.780 ;
        RECT 28.725 0.000 29.355 3.780 ;
        RECT 45.045 0.000 45.675 3.780 ;
        RECT 58.965 0.000 59.595 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.220 3.340 0.385 ;
        RECT 4.340 0.220 4.930 0.385 ;
        RECT 5.425 0.220 5.585 1.210 ;
        RECT 6.505 0.220 6.665 1.210 ;
        RECT 7.585 0.220 7.745 1.210 ;
        RECT 8.665 0.220 8.825 1.210 ;
        RECT 9.745 0.220 9.905 1.210 ;
        RECT 11.130 0.325 11.290 1.000 ;
        RECT 12.210 0.325 12.370 1.000 ;
        RECT 10.650 0.220 12.720 0.325 ;
        RECT 13.290 0.220 13.450 1.000 ;
        RECT 14.370 0.220 14.530 1.000 ;
        RECT 15.110 0.220 15.270 1.210 ;
        RECT 16.190 0.220 16.350 1.210 ;
        RECT 17.270 0.220 17.430 1.210 ;
        RECT 18.350 0.220 18.510 1.210 ;
        RECT 19.430 0.220 19.590 1.210 ;
        RECT 20.640 0.220 21.230 0.385 ;
        RECT 21.745 0.220 21.905 1.210 ;
        RECT 22.825 0.220 22.985 1.210 ;
        RECT 23.905 0.220 24.065 1.210 ;
        RECT 24.985 0.220 25.145 1.210 ;
        RECT 26.065 0.220 26.225 1.210 ;
        RECT 27.450 0.325 27.610 1.000 ;
        RECT 28.530 0.325 28.690 1.000 ;
        RECT 26.970 0.220 29.040 0.325 ;
        RECT 29.610 0.220 29.770 1.000 ;
        RECT 30.690 0.220 30.850 1.000 ;
        RECT 31.430 0.220 31.590 1.210 ;
        RECT 32.510 0.220 32.670 1.210 ;
        RECT 33.590 0.220 33.750 1.210 ;
        RECT 34.670 0.220 34.830 1.210 ;
        RECT 35.750 0.220 35.910 1.210 ;
        RECT 36.965 0.220 37.555 0.385 ;
        RECT 38.065 0.220 38.225 1.210 ;
        RECT 39.145 0.220 39.305 1.210 ;
        RECT 40.225 0.220 40.385 1.210 ;
        RECT 41.305 0.220 41.465 1.210 ;
        RECT 42.385 0.220 42.545 1.210 ;
        RECT 43.770 0.325 43.930 1.000 ;
        RECT 44.850 0.325 45.010 1.000 ;
        RECT 43.290 0.220 45.360 0.325 ;
        RECT 45.930 0.220 46.090 1.000 ;
        RECT 47.010 0.220 47.170 1.000 ;
        RECT 47.750 0.220 47.910 1.210 ;
        RECT 48.830 0.220 48.990 1.210 ;
        RECT 49.910 0.220 50.070 1.210 ;
        RECT 50.990 0.220 51.150 1.210 ;
        RECT 52.070 0.220 52.230 1.210 ;
        RECT 53.780 0.220 54.380 0.385 ;
        RECT 54.865 0.220 55.025 1.160 ;
        RECT 56.660 0.220 59.500 0.385 ;
        RECT 0.000 0.000 60.000 0.220 ;
      LAYER Metal2 ;
        RECT 1.845 0.365 2.475 0.990 ;
        RECT 11.445 0.365 12.075 0.990 ;
        RECT 27.765 0.365 28.395 0.990 ;
        RECT 44.085 0.365 44.715 0.990 ;
        RECT 58.005 0.365 58.635 0.990 ;
        RECT 1.610 0.000 3.080 0.365 ;
        RECT 11.210 0.000 12.680 0.365 ;
        RECT 27.530 0.000 29.000 0.365 ;
        RECT 43.850 0.000 45.320 0.365 ;
        RECT 57.770 0.000 59.240 0.365 ;
      LAYER Metal3 ;
        RECT 1.800 0.735 2.520 0.945 ;
        RECT 11.400 0.735 12.120 0.945 ;
        RECT 27.720 0.735 28.440 0.945 ;
        RECT 44.040 0.735 44.760 0.945 ;
        RECT 57.960 0.735 58.680 0.945 ;
      LAYER Metal4 ;
        RECT 1.845 0.000 2.475 3.780 ;
        RECT 11.445 0.000 12.075 3.780 ;
        RECT 27.765 0.000 28.395 3.780 ;
        RECT 44.085 0.000 44.715 3.780 ;
        RECT 58.005 0.000 58.635 3.780 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 60.000 0.940 ;
        RECT 0.000 1.580 60.000 1.780 ;
        RECT 0.000 2.420 60.000 2.620 ;
      LAYER GatPoly ;
        RECT 5.710 3.400 5.840 3.580 ;
        RECT 6.250 3.400 6.380 3.580 ;
        RECT 6.790 3.400 6.920 3.580 ;
        RECT 7.330 3.400 7.460 3.580 ;
        RECT 7.870 3.400 8.000 3.580 ;
        RECT 8.410 3.400 8.540 3.580 ;
        RECT 8.950 3.400 9.080 3.580 ;
        RECT 9.490 3.400 9.620 3.580 ;
        RECT 10.030 3.400 10.160 3.580 ;
        RECT 15.395 3.400 15.525 3.580 ;
        RECT 15.935 3.400 16.065 3.580 ;
        RECT 16.475 3.400 16.605 3.580 ;
        RECT 17.015 3.400 17.145 3.580 ;
        RECT 17.555 3.400 17.685 3.580 ;
        RECT 18.095 3.400 18.225 3.580 ;
        RECT 18.635 3.400 18.765 3.580 ;
        RECT 19.175 3.400 19.305 3.580 ;
        RECT 19.715 3.400 19.845 3.580 ;
        RECT 22.030 3.400 22.160 3.580 ;
        RECT 22.570 3.400 22.700 3.580 ;
        RECT 23.110 3.400 23.240 3.580 ;
        RECT 23.650 3.400 23.780 3.580 ;
        RECT 24.190 3.400 24.320 3.580 ;
        RECT 24.730 3.400 24.860 3.580 ;
        RECT 25.270 3.400 25.400 3.580 ;
        RECT 25.810 3.400 25.940 3.580 ;
        RECT 26.350 3.400 26.480 3.580 ;
        RECT 31.715 3.400 31.845 3.580 ;
        RECT 32.255 3.400 32.385 3.580 ;
        RECT 32.795 3.400 32.925 3.580 ;
        RECT 33.335 3.400 33.465 3.580 ;
        RECT 33.875 3.400 34.005 3.580 ;
        RECT 34.415 3.400 34.545 3.580 ;
        RECT 34.955 3.400 35.085 3.580 ;
        RECT 35.495 3.400 35.625 3.580 ;
        RECT 36.035 3.400 36.165 3.580 ;
        RECT 38.350 3.400 38.480 3.580 ;
        RECT 38.890 3.400 39.020 3.580 ;
        RECT 39.430 3.400 39.560 3.580 ;
        RECT 39.970 3.400 40.100 3.580 ;
        RECT 40.510 3.400 40.640 3.580 ;
        RECT 41.050 3.400 41.180 3.580 ;
        RECT 41.590 3.400 41.720 3.580 ;
        RECT 42.130 3.400 42.260 3.580 ;
        RECT 42.670 3.400 42.800 3.580 ;
        RECT 48.035 3.400 48.165 3.580 ;
        RECT 48.575 3.400 48.705 3.580 ;
        RECT 49.115 3.400 49.245 3.580 ;
        RECT 49.655 3.400 49.785 3.580 ;
        RECT 50.195 3.400 50.325 3.580 ;
        RECT 50.735 3.400 50.865 3.580 ;
        RECT 51.275 3.400 51.405 3.580 ;
        RECT 51.815 3.400 51.945 3.580 ;
        RECT 52.355 3.400 52.485 3.580 ;
        RECT 5.710 2.110 5.840 2.200 ;
        RECT 6.250 2.110 6.380 2.200 ;
        RECT 6.790 2.110 6.920 2.200 ;
        RECT 7.330 2.110 7.460 2.200 ;
        RECT 7.870 2.110 8.000 2.200 ;
        RECT 8.410 2.110 8.540 2.200 ;
        RECT 8.950 2.110 9.080 2.200 ;
        RECT 9.490 2.110 9.620 2.200 ;
        RECT 10.030 2.110 10.160 2.200 ;
        RECT 15.395 2.110 15.525 2.200 ;
        RECT 15.935 2.110 16.065 2.200 ;
        RECT 16.475 2.110 16.605 2.200 ;
        RECT 17.015 2.110 17.145 2.200 ;
        RECT 17.555 2.110 17.685 2.200 ;
        RECT 18.095 2.110 18.225 2.200 ;
        RECT 18.635 2.110 18.765 2.200 ;
        RECT 19.175 2.110 19.305 2.200 ;
        RECT 19.715 2.110 19.845 2.200 ;
        RECT 5.710 1.810 10.930 2.110 ;
        RECT 14.670 1.810 19.845 2.110 ;
        RECT 5.710 1.230 5.840 1.810 ;
        RECT 6.250 1.230 6.380 1.810 ;
        RECT 6.790 1.230 6.920 1.810 ;
        RECT 7.330 1.230 7.460 1.810 ;
        RECT 7.870 1.230 8.000 1.810 ;
        RECT 8.410 1.230 8.540 1.810 ;
        RECT 8.950 1.230 9.080 1.810 ;
        RECT 9.490 1.230 9.620 1.810 ;
        RECT 10.030 1.230 10.160 1.810 ;
        RECT 15.395 1.230 15.525 1.810 ;
        RECT 15.935 1.230 16.065 1.810 ;
        RECT 16.475 1.230 16.605 1.810 ;
        RECT 17.015 1.230 17.145 1.810 ;
        RECT 17.555 1.230 17.685 1.810 ;
        RECT 18.095 1.230 18.225 1.810 ;
        RECT 18.635 1.230 18.765 1.810 ;
        RECT 19.175 1.230 19.305 1.810 ;
        RECT 19.715 1.230 19.845 1.810 ;
        RECT 22.030 2.110 22.160 2.200 ;
        RECT 22.570 2.110 22.700 2.200 ;
        RECT 23.110 2.110 23.240 2.200 ;
        RECT 23.650 2.110 23.780 2.200 ;
        RECT 24.190 2.110 24.320 2.200 ;
        RECT 24.730 2.110 24.860 2.200 ;
        RECT 25.270 2.110 25.400 2.200 ;
        RECT 25.810 2.110 25.940 2.200 ;
        RECT 26.350 2.110 26.480 2.200 ;
        RECT 31.715 2.110 31.845 2.200 ;
        RECT 32.255 2.110 32.385 2.200 ;
        RECT 32.795 2.110 32.925 2.200 ;
        RECT 33.335 2.110 33.465 2.200 ;
        RECT 33.875 2.110 34.005 2.200 ;
        RECT 34.415 2.110 34.545 2.200 ;
        RECT 34.955 2.110 35.085 2.200 ;
        RECT 35.495 2.110 35.625 2.200 ;
        RECT 36.035 2.110 36.165 2.200 ;
        RECT 22.030 1.810 27.250 2.110 ;
        RECT 30.990 1.810 36.165 2.110 ;
        RECT 22.030 1.230 22.160 1.810 ;
        RECT 22.570 1.230 22.700 1.810 ;
        RECT 23.110 1.230 23.240 1.810 ;
        RECT 23.650 1.230 23.780 1.810 ;
        RECT 24.190 1.230 24.320 1.810 ;
        RECT 24.730 1.230 24.860 1.810 ;
        RECT 25.270 1.230 25.400 1.810 ;
        RECT 25.810 1.230 25.940 1.810 ;
        RECT 26.350 1.230 26.480 1.810 ;
        RECT 31.715 1.230 31.845 1.810 ;
        RECT 32.255 1.230 32.385 1.810 ;
        RECT 32.795 1.230 32.925 1.810 ;
        RECT 33.335 1.230 33.465 1.810 ;
        RECT 33.875 1.230 34.005 1.810 ;
        RECT 34.415 1.230 34.545 1.810 ;
        RECT 34.955 1.230 35.085 1.810 ;
        RECT 35.495 1.230 35.625 1.810 ;
        RECT 36.035 1.230 36.165 1.810 ;
        RECT 38.350 2.110 38.480 2.200 ;
        RECT 38.890 2.110 39.020 2.200 ;
        RECT 39.430 2.110 39.560 2.200 ;
        RECT 39.970 2.110 40.100 2.200 ;
        RECT 40.510 2.110 40.640 2.200 ;
        RECT 41.050 2.110 41.180 2.200 ;
        RECT 41.590 2.110 41.720 2.200 ;
        RECT 42.130 2.110 42.260 2.200 ;
        RECT 42.670 2.110 42.800 2.200 ;
        RECT 48.035 2.110 48.165 2.200 ;
        RECT 48.575 2.110 48.705 2.200 ;
        RECT 49.115 2.110 49.245 2.200 ;
        RECT 49.655 2.110 49.785 2.200 ;
        RECT 50.195 2.110 50.325 2.200 ;
        RECT 50.735 2.110 50.865 2.200 ;
        RECT 51.275 2.110 51.405 2.200 ;
        RECT 51.815 2.110 51.945 2.200 ;
        RECT 52.355 2.110 52.485 2.200 ;
        RECT 38.350 1.810 43.570 2.110 ;
        RECT 47.310 1.810 52.485 2.110 ;
        RECT 38.350 1.230 38.480 1.810 ;
        RECT 38.890 1.230 39.020 1.810 ;
        RECT 39.430 1.230 39.560 1.810 ;
        RECT 39.970 1.230 40.100 1.810 ;
        RECT 40.510 1.230 40.640 1.810 ;
        RECT 41.050 1.230 41.180 1.810 ;
        RECT 41.590 1.230 41.720 1.810 ;
        RECT 42.130 1.230 42.260 1.810 ;
        RECT 42.670 1.230 42.800 1.810 ;
        RECT 48.035 1.230 48.165 1.810 ;
        RECT 48.575 1.230 48.705 1.810 ;
        RECT 49.115 1.230 49.245 1.810 ;
        RECT 49.655 1.230 49.785 1.810 ;
        RECT 50.195 1.230 50.325 1.810 ;
        RECT 50.735 1.230 50.865 1.810 ;
        RECT 51.275 1.230 51.405 1.810 ;
        RECT 51.815 1.230 51.945 1.810 ;
        RECT 52.355 1.230 52.485 1.810 ;
        RECT 5.710 0.200 5.840 0.380 ;
        RECT 6.250 0.200 6.380 0.380 ;
        RECT 6.790 0.200 6.920 0.380 ;
        RECT 7.330 0.200 7.460 0.380 ;
        RECT 7.870 0.200 8.000 0.380 ;
        RECT 8.410 0.200 8.540 0.380 ;
        RECT 8.950 0.200 9.080 0.380 ;
        RECT 9.490 0.200 9.620 0.380 ;
        RECT 10.030 0.200 10.160 0.380 ;
        RECT 15.395 0.200 15.525 0.380 ;
        RECT 15.935 0.200 16.065 0.380 ;
        RECT 16.475 0.200 16.605 0.380 ;
        RECT 17.015 0.200 17.145 0.380 ;
        RECT 17.555 0.200 17.685 0.380 ;
        RECT 18.095 0.200 18.225 0.380 ;
        RECT 18.635 0.200 18.765 0.380 ;
        RECT 19.175 0.200 19.305 0.380 ;
        RECT 19.715 0.200 19.845 0.380 ;
        RECT 22.030 0.200 22.160 0.380 ;
        RECT 22.570 0.200 22.700 0.380 ;
        RECT 23.110 0.200 23.240 0.380 ;
        RECT 23.650 0.200 23.780 0.380 ;
        RECT 24.190 0.200 24.320 0.380 ;
        RECT 24.730 0.200 24.860 0.380 ;
        RECT 25.270 0.200 25.400 0.380 ;
        RECT 25.810 0.200 25.940 0.380 ;
        RECT 26.350 0.200 26.480 0.380 ;
        RECT 31.715 0.200 31.845 0.380 ;
        RECT 32.255 0.200 32.385 0.380 ;
        RECT 32.795 0.200 32.925 0.380 ;
        RECT 33.335 0.200 33.465 0.380 ;
        RECT 33.875 0.200 34.005 0.380 ;
        RECT 34.415 0.200 34.545 0.380 ;
        RECT 34.955 0.200 35.085 0.380 ;
        RECT 35.495 0.200 35.625 0.380 ;
        RECT 36.035 0.200 36.165 0.380 ;
        RECT 38.350 0.200 38.480 0.380 ;
        RECT 38.890 0.200 39.020 0.380 ;
        RECT 39.430 0.200 39.560 0.380 ;
        RECT 39.970 0.200 40.100 0.380 ;
        RECT 40.510 0.200 40.640 0.380 ;
        RECT 41.050 0.200 41.180 0.380 ;
        RECT 41.590 0.200 41.720 0.380 ;
        RECT 42.130 0.200 42.260 0.380 ;
        RECT 42.670 0.200 42.800 0.380 ;
        RECT 48.035 0.200 48.165 0.380 ;
        RECT 48.575 0.200 48.705 0.380 ;
        RECT 49.115 0.200 49.245 0.380 ;
        RECT 49.655 0.200 49.785 0.380 ;
        RECT 50.195 0.200 50.325 0.380 ;
        RECT 50.735 0.200 50.865 0.380 ;
        RECT 51.275 0.200 51.405 0.380 ;
        RECT 51.815 0.200 51.945 0.380 ;
        RECT 52.355 0.200 52.485 0.380 ;
      LAYER Metal1 ;
        RECT 11.670 2.040 11.830 3.160 ;
        RECT 12.750 2.040 12.910 3.160 ;
        RECT 13.830 2.040 13.990 3.160 ;
        RECT 27.990 2.040 28.150 3.160 ;
        RECT 29.070 2.040 29.230 3.160 ;
        RECT 30.150 2.040 30.310 3.160 ;
        RECT 44.310 2.040 44.470 3.160 ;
        RECT 45.390 2.040 45.550 3.160 ;
        RECT 46.470 2.040 46.630 3.160 ;
        RECT 10.650 1.880 14.950 2.040 ;
        RECT 26.970 1.880 31.270 2.040 ;
        RECT 43.290 1.880 47.590 2.040 ;
        RECT 11.670 0.505 11.830 1.880 ;
        RECT 12.750 0.505 12.910 1.880 ;
        RECT 13.830 0.505 13.990 1.880 ;
        RECT 27.990 0.505 28.150 1.880 ;
        RECT 29.070 0.505 29.230 1.880 ;
        RECT 30.150 0.505 30.310 1.880 ;
        RECT 44.310 0.505 44.470 1.880 ;
        RECT 45.390 0.505 45.550 1.880 ;
        RECT 46.470 0.505 46.630 1.880 ;
  END
END row_tap_clkdrv3
END LIBRARY

