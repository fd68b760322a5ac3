# clkdrv3 abstract, written by lineslice views from its layout
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO clkdrv3
  CLASS BLOCK ;
  FOREIGN clkdrv3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 49.440 BY 3.780 ;
  SYMMETRY X ;
  SITE lineslice_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 49.440 3.040 ;
    END
  END D
  PIN PH1
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 1.638000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.810 1.330 7.110 1.630 ;
      LAYER Metal2 ;
        RECT 6.860 0.105 7.060 1.625 ;
    END
  END PH1
  PIN PH2
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 1.638000 ;
    PORT
      LAYER Metal1 ;
        RECT 23.130 1.330 23.430 1.630 ;
      LAYER Metal2 ;
        RECT 23.180 0.105 23.380 1.625 ;
    END
  END PH2
  PIN PH3
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 1.638000 ;
    PORT
      LAYER Metal1 ;
        RECT 39.450 1.330 39.750 1.630 ;
      LAYER Metal2 ;
        RECT 39.500 0.105 39.700 1.625 ;
    END
  END PH3
  PIN CK1
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 8.179500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.125 0.690 2.285 3.380 ;
        RECT 3.205 0.690 3.365 3.380 ;
        RECT 4.285 0.690 4.445 3.380 ;
        RECT 5.365 0.690 5.525 3.380 ;
        RECT 6.445 0.690 6.605 3.380 ;
        RECT 11.810 0.690 11.970 3.380 ;
        RECT 12.890 0.690 13.050 3.380 ;
        RECT 13.970 0.690 14.130 3.380 ;
        RECT 15.050 0.690 15.210 3.380 ;
        RECT 16.130 0.690 16.290 3.380 ;
        RECT 2.100 0.400 2.310 0.690 ;
        RECT 3.180 0.400 3.390 0.690 ;
        RECT 4.260 0.400 4.470 0.690 ;
        RECT 5.340 0.400 5.550 0.690 ;
        RECT 6.420 0.400 6.630 0.690 ;
        RECT 11.785 0.400 11.995 0.690 ;
        RECT 12.865 0.400 13.075 0.690 ;
        RECT 13.945 0.400 14.155 0.690 ;
        RECT 15.025 0.400 15.235 0.690 ;
        RECT 16.105 0.400 16.315 0.690 ;
      LAYER Metal2 ;
        RECT 0.140 0.570 0.340 3.780 ;
        RECT 0.135 0.270 0.345 0.570 ;
        RECT 2.100 0.275 2.310 0.965 ;
        RECT 3.180 0.275 3.390 0.965 ;
        RECT 4.260 0.275 4.470 0.965 ;
        RECT 5.340 0.275 5.550 0.965 ;
        RECT 6.420 0.275 6.630 0.965 ;
        RECT 11.785 0.275 11.995 0.965 ;
        RECT 12.865 0.275 13.075 0.965 ;
        RECT 13.945 0.275 14.155 0.965 ;
        RECT 15.025 0.275 15.235 0.965 ;
        RECT 16.105 0.275 16.315 0.965 ;
        RECT 0.140 0.000 0.340 0.270 ;
      LAYER Metal3 ;
        RECT 0.090 0.520 0.390 0.525 ;
        RECT 2.060 0.520 2.350 0.525 ;
        RECT 3.140 0.520 3.430 0.525 ;
        RECT 4.220 0.520 4.510 0.525 ;
        RECT 5.300 0.520 5.590 0.525 ;
        RECT 6.380 0.520 6.670 0.525 ;
        RECT 11.745 0.520 12.035 0.525 ;
        RECT 12.825 0.520 13.115 0.525 ;
        RECT 13.905 0.520 14.195 0.525 ;
        RECT 14.985 0.520 15.275 0.525 ;
        RECT 16.065 0.520 16.355 0.525 ;
        RECT 0.000 0.320 49.440 0.520 ;
        RECT 0.090 0.315 0.390 0.320 ;
        RECT 2.060 0.315 2.350 0.320 ;
        RECT 3.140 0.315 3.430 0.320 ;
        RECT 4.220 0.315 4.510 0.320 ;
        RECT 5.300 0.315 5.590 0.320 ;
        RECT 6.380 0.315 6.670 0.320 ;
        RECT 11.745 0.315 12.035 0.320 ;
        RECT 12.825 0.315 13.115 0.320 ;
        RECT 13.905 0.315 14.195 0.320 ;
        RECT 14.985 0.315 15.275 0.320 ;
        RECT 16.065 0.315 16.355 0.320 ;
    END
  END CK1
  PIN CK2
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 8.179500 ;
    PORT
      LAYER Metal1 ;
        RECT 18.445 1.405 18.605 3.380 ;
        RECT 19.525 1.405 19.685 3.380 ;
        RECT 20.605 1.405 20.765 3.380 ;
        RECT 21.685 1.405 21.845 3.380 ;
        RECT 22.765 1.405 22.925 3.380 ;
        RECT 28.130 1.405 28.290 3.380 ;
        RECT 29.210 1.405 29.370 3.380 ;
        RECT 30.290 1.405 30.450 3.380 ;
        RECT 31.370 1.405 31.530 3.380 ;
        RECT 32.450 1.405 32.610 3.380 ;
        RECT 18.420 1.115 18.630 1.405 ;
        RECT 19.500 1.115 19.710 1.405 ;
        RECT 20.580 1.115 20.790 1.405 ;
        RECT 21.660 1.115 21.870 1.405 ;
        RECT 22.740 1.115 22.950 1.405 ;
        RECT 28.105 1.115 28.315 1.405 ;
        RECT 29.185 1.115 29.395 1.405 ;
        RECT 30.265 1.115 30.475 1.405 ;
        RECT 31.345 1.115 31.555 1.405 ;
        RECT 32.425 1.115 32.635 1.405 ;
        RECT 18.445 0.400 18.605 1.115 ;
        RECT 19.525 0.400 19.685 1.115 ;
        RECT 20.605 0.400 20.765 1.115 ;
        RECT 21.685 0.400 21.845 1.115 ;
        RECT 22.765 0.400 22.925 1.115 ;
        RECT 28.130 0.400 28.290 1.115 ;
        RECT 29.210 0.400 29.370 1.115 ;
        RECT 30.290 0.400 30.450 1.115 ;
        RECT 31.370 0.400 31.530 1.115 ;
        RECT 32.450 0.400 32.610 1.115 ;
      LAYER Metal2 ;
        RECT 0.620 1.410 0.820 3.780 ;
        RECT 0.615 1.110 0.825 1.410 ;
        RECT 18.420 1.115 18.630 1.805 ;
        RECT 19.500 1.115 19.710 1.805 ;
        RECT 20.580 1.115 20.790 1.805 ;
        RECT 21.660 1.115 21.870 1.805 ;
        RECT 22.740 1.115 22.950 1.805 ;
        RECT 28.105 1.115 28.315 1.805 ;
        RECT 29.185 1.115 29.395 1.805 ;
        RECT 30.265 1.115 30.475 1.805 ;
        RECT 31.345 1.115 31.555 1.805 ;
        RECT 32.425 1.115 32.635 1.805 ;
        RECT 0.620 0.000 0.820 1.110 ;
      LAYER Metal3 ;
        RECT 0.570 1.360 0.870 1.365 ;
        RECT 18.380 1.360 18.670 1.365 ;
        RECT 19.460 1.360 19.750 1.365 ;
        RECT 20.540 1.360 20.830 1.365 ;
        RECT 21.620 1.360 21.910 1.365 ;
        RECT 22.700 1.360 22.990 1.365 ;
        RECT 28.065 1.360 28.355 1.365 ;
        RECT 29.145 1.360 29.435 1.365 ;
        RECT 30.225 1.360 30.515 1.365 ;
        RECT 31.305 1.360 31.595 1.365 ;
        RECT 32.385 1.360 32.675 1.365 ;
        RECT 0.000 1.160 49.440 1.360 ;
        RECT 0.570 1.155 0.870 1.160 ;
        RECT 18.380 1.155 18.670 1.160 ;
        RECT 19.460 1.155 19.750 1.160 ;
        RECT 20.540 1.155 20.830 1.160 ;
        RECT 21.620 1.155 21.910 1.160 ;
        RECT 22.700 1.155 22.990 1.160 ;
        RECT 28.065 1.155 28.355 1.160 ;
        RECT 29.145 1.155 29.435 1.160 ;
        RECT 30.225 1.155 30.515 1.160 ;
        RECT 31.305 1.155 31.595 1.160 ;
        RECT 32.385 1.155 32.675 1.160 ;
    END
  END CK2
  PIN CK3
    DIRECTION OUTPUT ;
    USE CLOCK ;
    ANTENNADIFFAREA 8.179500 ;
    PORT
      LAYER Metal1 ;
        RECT 34.765 2.245 34.925 3.380 ;
        RECT 35.845 2.245 36.005 3.380 ;
        RECT 36.925 2.245 37.085 3.380 ;
        RECT 38.005 2.245 38.165 3.380 ;
        RECT 39.085 2.245 39.245 3.380 ;
        RECT 44.450 2.245 44.610 3.380 ;
        RECT 45.530 2.245 45.690 3.380 ;
        RECT 46.610 2.245 46.770 3.380 ;
        RECT 47.690 2.245 47.850 3.380 ;
        RECT 48.770 2.245 48.930 3.380 ;
        RECT 34.740 1.955 34.950 2.245 ;
        RECT 35.820 1.955 36.030 2.245 ;
        RECT 36.900 1.955 37.110 2.245 ;
        RECT 37.980 1.955 38.190 2.245 ;
        RECT 39.060 1.955 39.270 2.245 ;
        RECT 44.425 1.955 44.635 2.245 ;
        RECT 45.505 1.955 45.715 2.245 ;
        RECT 46.585 1.955 46.795 2.245 ;
        RECT 47.665 1.955 47.875 2.245 ;
        RECT 48.745 1.955 48.955 2.245 ;
        RECT 34.765 0.400 34.925 1.955 ;
        RECT 35.845 0.400 36.005 1.955 ;
        RECT 36.925 0.400 37.085 1.955 ;
        RECT 38.005 0.400 38.165 1.955 ;
        RECT 39.085 0.400 39.245 1.955 ;
        RECT 44.450 0.400 44.610 1.955 ;
        RECT 45.530 0.400 45.690 1.955 ;
        RECT 46.610 0.400 46.770 1.955 ;
        RECT 47.690 0.400 47.850 1.955 ;
        RECT 48.770 0.400 48.930 1.955 ;
      LAYER Metal2 ;
        RECT 1.100 2.250 1.300 3.780 ;
        RECT 1.095 1.950 1.305 2.250 ;
        RECT 1.100 0.000 1.300 1.950 ;
        RECT 34.740 1.555 34.950 2.245 ;
        RECT 35.820 1.555 36.030 2.245 ;
        RECT 36.900 1.555 37.110 2.245 ;
        RECT 37.980 1.555 38.190 2.245 ;
        RECT 39.060 1.555 39.270 2.245 ;
        RECT 44.425 1.555 44.635 2.245 ;
        RECT 45.505 1.555 45.715 2.245 ;
        RECT 46.585 1.555 46.795 2.245 ;
        RECT 47.665 1.555 47.875 2.245 ;
        RECT 48.745 1.555 48.955 2.245 ;
      LAYER Metal3 ;
        RECT 1.050 2.200 1.350 2.205 ;
        RECT 34.700 2.200 34.990 2.205 ;
        RECT 35.780 2.200 36.070 2.205 ;
        RECT 36.860 2.200 37.150 2.205 ;
        RECT 37.940 2.200 38.230 2.205 ;
        RECT 39.020 2.200 39.310 2.205 ;
        RECT 44.385 2.200 44.675 2.205 ;
        RECT 45.465 2.200 45.755 2.205 ;
        RECT 46.545 2.200 46.835 2.205 ;
        RECT 47.625 2.200 47.915 2.205 ;
        RECT 48.705 2.200 48.995 2.205 ;
        RECT 0.000 2.000 49.440 2.200 ;
        RECT 1.050 1.995 1.350 2.000 ;
        RECT 34.700 1.995 34.990 2.000 ;
        RECT 35.780 1.995 36.070 2.000 ;
        RECT 36.860 1.995 37.150 2.000 ;
        RECT 37.940 1.995 38.230 2.000 ;
        RECT 39.020 1.995 39.310 2.000 ;
        RECT 44.385 1.995 44.675 2.000 ;
        RECT 45.465 1.995 45.755 2.000 ;
        RECT 46.545 1.995 46.835 2.000 ;
        RECT 47.625 1.995 47.915 2.000 ;
        RECT 48.705 1.995 48.995 2.000 ;
    END
  END CK3
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 49.440 3.780 ;
        RECT 0.500 3.260 1.090 3.560 ;
        RECT 1.585 2.220 1.745 3.560 ;
        RECT 2.665 2.220 2.825 3.560 ;
        RECT 3.745 2.220 3.905 3.560 ;
        RECT 4.825 2.220 4.985 3.560 ;
        RECT 5.905 2.220 6.065 3.560 ;
        RECT 7.290 3.455 8.880 3.560 ;
        RECT 7.290 2.220 7.450 3.455 ;
        RECT 8.370 2.220 8.530 3.455 ;
        RECT 9.450 2.220 9.610 3.560 ;
        RECT 10.530 2.220 10.690 3.560 ;
        RECT 11.270 2.220 11.430 3.560 ;
        RECT 12.350 2.220 12.510 3.560 ;
        RECT 13.430 2.220 13.590 3.560 ;
        RECT 14.510 2.220 14.670 3.560 ;
        RECT 15.590 2.220 15.750 3.560 ;
        RECT 16.800 3.260 17.390 3.560 ;
        RECT 17.905 2.220 18.065 3.560 ;
        RECT 18.985 2.220 19.145 3.560 ;
        RECT 20.065 2.220 20.225 3.560 ;
        RECT 21.145 2.220 21.305 3.560 ;
        RECT 22.225 2.220 22.385 3.560 ;
        RECT 23.610 3.455 25.200 3.560 ;
        RECT 23.610 2.220 23.770 3.455 ;
        RECT 24.690 2.220 24.850 3.455 ;
        RECT 25.770 2.220 25.930 3.560 ;
        RECT 26.850 2.220 27.010 3.560 ;
        RECT 27.590 2.220 27.750 3.560 ;
        RECT 28.670 2.220 28.830 3.560 ;
        RECT 29.750 2.220 29.910 3.560 ;
        RECT 30.830 2.220 30.990 3.560 ;
        RECT 31.910 2.220 32.070 3.560 ;
        RECT 33.125 3.260 33.715 3.560 ;
        RECT 34.225 2.220 34.385 3.560 ;
        RECT 35.305 2.220 35.465 3.560 ;
        RECT 36.385 2.220 36.545 3.560 ;
        RECT 37.465 2.220 37.625 3.560 ;
        RECT 38.545 2.220 38.705 3.560 ;
        RECT 39.930 3.455 41.520 3.560 ;
        RECT 39.930 2.220 40.090 3.455 ;
        RECT 41.010 2.220 41.170 3.455 ;
        RECT 42.090 2.220 42.250 3.560 ;
        RECT 43.170 2.220 43.330 3.560 ;
        RECT 43.910 2.220 44.070 3.560 ;
        RECT 44.990 2.220 45.150 3.560 ;
        RECT 46.070 2.220 46.230 3.560 ;
        RECT 47.150 2.220 47.310 3.560 ;
        RECT 48.230 2.220 48.390 3.560 ;
      LAYER Metal2 ;
        RECT 7.370 3.415 9.195 3.780 ;
        RECT 23.690 3.415 25.515 3.780 ;
        RECT 40.010 3.415 41.835 3.780 ;
        RECT 8.565 2.370 9.195 3.415 ;
        RECT 24.885 2.370 25.515 3.415 ;
        RECT 41.205 2.370 41.835 3.415 ;
      LAYER Metal3 ;
        RECT 8.520 2.415 9.240 2.625 ;
        RECT 24.840 2.415 25.560 2.625 ;
        RECT 41.160 2.415 41.880 2.625 ;
      LAYER Metal4 ;
        RECT 8.565 0.000 9.195 3.780 ;
        RECT 24.885 0.000 25.515 3.780 ;
        RECT 41.205 0.000 41.835 3.780 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 0.220 1.090 0.385 ;
        RECT 1.585 0.220 1.745 1.210 ;
        RECT 2.665 0.220 2.825 1.210 ;
        RECT 3.745 0.220 3.905 1.210 ;
        RECT 4.825 0.220 4.985 1.210 ;
        RECT 5.905 0.220 6.065 1.210 ;
        RECT 7.290 0.325 7.450 1.000 ;
        RECT 8.370 0.325 8.530 1.000 ;
        RECT 6.810 0.220 8.880 0.325 ;
        RECT 9.450 0.220 9.610 1.000 ;
        RECT 10.530 0.220 10.690 1.000 ;
        RECT 11.270 0.220 11.430 1.210 ;
        RECT 12.350 0.220 12.510 1.210 ;
        RECT 13.430 0.220 13.590 1.210 ;
        RECT 14.510 0.220 14.670 1.210 ;
        RECT 15.590 0.220 15.750 1.210 ;
        RECT 16.800 0.220 17.390 0.385 ;
        RECT 17.905 0.220 18.065 1.210 ;
        RECT 18.985 0.220 19.145 1.210 ;
        RECT 20.065 0.220 20.225 1.210 ;
        RECT 21.145 0.220 21.305 1.210 ;
        RECT 22.225 0.220 22.385 1.210 ;
        RECT 23.610 0.325 23.770 1.000 ;
        RECT 24.690 0.325 24.850 1.000 ;
        RECT 23.130 0.220 25.200 0.325 ;
        RECT 25.770 0.220 25.930 1.000 ;
        RECT 26.850 0.220 27.010 1.000 ;
        RECT 27.590 0.220 27.750 1.210 ;
        RECT 28.670 0.220 28.830 1.210 ;
        RECT 29.750 0.220 29.910 1.210 ;
        RECT 30.830 0.220 30.990 1.210 ;
        RECT 31.910 0.220 32.070 1.210 ;
        RECT 33.125 0.220 33.715 0.385 ;
        RECT 34.225 0.220 34.385 1.210 ;
        RECT 35.305 0.220 35.465 1.210 ;
        RECT 36.385 0.220 36.545 1.210 ;
        RECT 37.465 0.220 37.625 1.210 ;
        RECT 38.545 0.220 38.705 1.210 ;
        RECT 39.930 0.325 40.090 1.000 ;
        RECT 41.010 0.325 41.170 1.000 ;
        RECT 39.450 0.220 41.520 0.325 ;
        RECT 42.090 0.220 42.250 1.000 ;
        RECT 43.170 0.220 43.330 1.000 ;
        RECT 43.910 0.220 44.070 1.210 ;
        RECT 44.990 0.220 45.150 1.210 ;
        RECT 46.070 0.220 46.230 1.210 ;
        RECT 47.150 0.220 47.310 1.210 ;
        RECT 48.230 0.220 48.390 1.210 ;
        RECT 0.000 0.000 49.440 0.220 ;
      LAYER Metal2 ;
        RECT 7.605 0.365 8.235 0.990 ;
        RECT 23.925 0.365 24.555 0.990 ;
        RECT 40.245 0.365 40.875 0.990 ;
        RECT 7.370 0.000 8.840 0.365 ;
        RECT 23.690 0.000 25.160 0.365 ;
        RECT 40.010 0.000 41.480 0.365 ;
      LAYER Metal3 ;
        RECT 7.560 0.735 8.280 0.945 ;
        RECT 23.880 0.735 24.600 0.945 ;
        RECT 40.200 0.735 40.920 0.945 ;
      LAYER Metal4 ;
        RECT 7.605 0.000 8.235 3.780 ;
        RECT 23.925 0.000 24.555 3.780 ;
        RECT 40.245 0.000 40.875 3.780 ;
    END
  END VSS
  OBS
      LAYER Metal3 ;
        RECT 0.000 0.740 49.440 0.940 ;
        RECT 0.000 1.580 49.440 1.780 ;
        RECT 0.000 2.420 49.440 2.620 ;
      LAYER GatPoly ;
        RECT 1.870 3.400 2.000 3.580 ;
        RECT 2.410 3.400 2.540 3.580 ;
        RECT 2.950 3.400 3.080 3.580 ;
        RECT 3.490 3.400 3.620 3.580 ;
        RECT 4.030 3.400 4.160 3.580 ;
        RECT 4.570 3.400 4.700 3.580 ;
        RECT 5.110 3.400 5.240 3.580 ;
        RECT 5.650 3.400 5.780 3.580 ;
        RECT 6.190 3.400 6.320 3.580 ;
        RECT 11.555 3.400 11.685 3.580 ;
        RECT 12.095 3.400 12.225 3.580 ;
        RECT 12.635 3.400 12.765 3.580 ;
        RECT 13.175 3.400 13.305 3.580 ;
        RECT 13.715 3.400 13.845 3.580 ;
        RECT 14.255 3.400 14.385 3.580 ;
        RECT 14.795 3.400 14.925 3.580 ;
        RECT 15.335 3.400 15.465 3.580 ;
        RECT 15.875 3.400 16.005 3.580 ;
        RECT 18.190 3.400 18.320 3.580 ;
        RECT 18.730 3.400 18.860 3.580 ;
        RECT 19.270 3.400 19.400 3.580 ;
        RECT 19.810 3.400 19.940 3.580 ;
        RECT 20.350 3.400 20.480 3.580 ;
        RECT 20.890 3.400 21.020 3.580 ;
        RECT 21.430 3.400 21.560 3.580 ;
        RECT 21.970 3.400 22.100 3.580 ;
        RECT 22.510 3.400 22.640 3.580 ;
        RECT 27.875 3.400 28.005 3.580 ;
        RECT 28.415 3.400 28.545 3.580 ;
        RECT 28.955 3.400 29.085 3.580 ;
        RECT 29.495 3.400 29.625 3.580 ;
        RECT 30.035 3.400 30.165 3.580 ;
        RECT 30.575 3.400 30.705 3.580 ;
        RECT 31.115 3.400 31.245 3.580 ;
        RECT 31.655 3.400 31.785 3.580 ;
        RECT 32.195 3.400 32.325 3.580 ;
        RECT 34.510 3.400 34.640 3.580 ;
        RECT 35.050 3.400 35.180 3.580 ;
        RECT 35.590 3.400 35.720 3.580 ;
        RECT 36.130 3.400 36.260 3.580 ;
        RECT 36.670 3.400 36.800 3.580 ;
        RECT 37.210 3.400 37.340 3.580 ;
        RECT 37.750 3.400 37.880 3.580 ;
        RECT 38.290 3.400 38.420 3.580 ;
        RECT 38.830 3.400 38.960 3.580 ;
        RECT 44.195 3.400 44.325 3.580 ;
        RECT 44.735 3.400 44.865 3.580 ;
        RECT 45.275 3.400 45.405 3.580 ;
        RECT 45.815 3.400 45.945 3.580 ;
        RECT 46.355 3.400 46.485 3.580 ;
        RECT 46.895 3.400 47.025 3.580 ;
        RECT 47.435 3.400 47.565 3.580 ;
        RECT 47.975 3.400 48.105 3.580 ;
        RECT 48.515 3.400 48.645 3.580 ;
        RECT 1.870 2.110 2.000 2.200 ;
        RECT 2.410 2.110 2.540 2.200 ;
        RECT 2.950 2.110 3.080 2.200 ;
        RECT 3.490 2.110 3.620 2.200 ;
        RECT 4.030 2.110 4.160 2.200 ;
        RECT 4.570 2.110 4.700 2.200 ;
        RECT 5.110 2.110 5.240 2.200 ;
        RECT 5.650 2.110 5.780 2.200 ;
        RECT 6.190 2.110 6.320 2.200 ;
        RECT 11.555 2.110 11.685 2.200 ;
        RECT 12.095 2.110 12.225 2.200 ;
        RECT 12.635 2.110 12.765 2.200 ;
        RECT 13.175 2.110 13.305 2.200 ;
        RECT 13.715 2.110 13.845 2.200 ;
        RECT 14.255 2.110 14.385 2.200 ;
        RECT 14.795 2.110 14.925 2.200 ;
        RECT 15.335 2.110 15.465 2.200 ;
        RECT 15.875 2.110 16.005 2.200 ;
        RECT 1.870 1.810 7.090 2.110 ;
        RECT 10.830 1.810 16.005 2.110 ;
        RECT 1.870 1.230 2.000 1.810 ;
        RECT 2.410 1.230 2.540 1.810 ;
        RECT 2.950 1.230 3.080 1.810 ;
        RECT 3.490 1.230 3.620 1.810 ;
        RECT 4.030 1.230 4.160 1.810 ;
        RECT 4.570 1.230 4.700 1.810 ;
        RECT 5.110 1.230 5.240 1.810 ;
        RECT 5.650 1.230 5.780 1.810 ;
        RECT 6.190 1.230 6.320 1.810 ;
        RECT 11.555 1.230 11.685 1.810 ;
        RECT 12.095 1.230 12.225 1.810 ;
        RECT 12.635 1.230 12.765 1.810 ;
        RECT 13.175 1.230 13.305 1.810 ;
        RECT 13.715 1.230 13.845 1.810 ;
        RECT 14.255 1.230 14.385 1.810 ;
        RECT 14.795 1.230 14.925 1.810 ;
        RECT 15.335 1.230 15.465 1.810 ;
        RECT 15.875 1.230 16.005 1.810 ;
        RECT 18.190 2.110 18.320 2.200 ;
        RECT 18.730 2.110 18.860 2.200 ;
        RECT 19.270 2.110 19.400 2.200 ;
        RECT 19.810 2.110 19.940 2.200 ;
        RECT 20.350 2.110 20.480 2.200 ;
        RECT 20.890 2.110 21.020 2.200 ;
        RECT 21.430 2.110 21.560 2.200 ;
        RECT 21.970 2.110 22.100 2.200 ;
        RECT 22.510 2.110 22.640 2.200 ;
        RECT 27.875 2.110 28.005 2.200 ;
        RECT 28.415 2.110 28.545 2.200 ;
        RECT 28.955 2.110 29.085 2.200 ;
        RECT 29.495 2.110 29.625 2.200 ;
        RECT 30.035 2.110 30.165 2.200 ;
        RECT 30.575 2.110 30.705 2.200 ;
        RECT 31.115 2.110 31.245 2.200 ;
        RECT 31.655 2.110 31.785 2.200 ;
        RECT 32.195 2.110 32.325 2.200 ;
        RECT 18.190 1.810 23.410 2.110 ;
        RECT 27.150 1.810 32.325 2.110 ;
        RECT 18.190 1.230 18.320 1.810 ;
        RECT 18.730 1.230 18.860 1.810 ;
        RECT 19.270 1.230 19.400 1.810 ;
        RECT 19.810 1.230 19.940 1.810 ;
        RECT 20.350 1.230 20.480 1.810 ;
        RECT 20.890 1.230 21.020 1.810 ;
        RECT 21.430 1.230 21.560 1.810 ;
        RECT 21.970 1.230 22.100 1.810 ;
        RECT 22.510 1.230 22.640 1.810 ;
        RECT 27.875 1.230 28.005 1.810 ;
        RECT 28.415 1.230 28.545 1.810 ;
        RECT 28.955 1.230 29.085 1.810 ;
        RECT 29.495 1.230 29.625 1.810 ;
        RECT 30.035 1.230 30.165 1.810 ;
        RECT 30.575 1.230 30.705 1.810 ;
        RECT 31.115 1.230 31.245 1.810 ;
        RECT 31.655 1.230 31.785 1.810 ;
        RECT 32.195 1.230 32.325 1.810 ;
        RECT 34.510 2.110 34.640 2.200 ;
        RECT 35.050 2.110 35.180 2.200 ;
        RECT 35.590 2.110 35.720 2.200 ;
        RECT 36.130 2.110 36.260 2.200 ;
        RECT 36.670 2.110 36.800 2.200 ;
        RECT 37.210 2.110 37.340 2.200 ;
        RECT 37.750 2.110 37.880 2.200 ;
        RECT 38.290 2.110 38.420 2.200 ;
        RECT 38.830 2.110 38.960 2.200 ;
        RECT 44.195 2.110 44.325 2.200 ;
        RECT 44.735 2.110 44.865 2.200 ;
        RECT 45.275 2.110 45.405 2.200 ;
        RECT 45.815 2.110 45.945 2.200 ;
        RECT 46.355 2.110 46.485 2.200 ;
        RECT 46.895 2.110 47.025 2.200 ;
        RECT 47.435 2.110 47.565 2.200 ;
        RECT 47.975 2.110 48.105 2.200 ;
        RECT 48.515 2.110 48.645 2.200 ;
        RECT 34.510 1.810 39.730 2.110 ;
        RECT 43.470 1.810 48.645 2.110 ;
        RECT 34.510 1.230 34.640 1.810 ;
        RECT 35.050 1.230 35.180 1.810 ;
        RECT 35.590 1.230 35.720 1.810 ;
        RECT 36.130 1.230 36.260 1.810 ;
        RECT 36.670 1.230 36.800 1.810 ;
        RECT 37.210 1.230 37.340 1.810 ;
        RECT 37.750 1.230 37.880 1.810 ;
        RECT 38.290 1.230 38.420 1.810 ;
        RECT 38.830 1.230 38.960 1.810 ;
        RECT 44.195 1.230 44.325 1.810 ;
        RECT 44.735 1.230 44.865 1.810 ;
        RECT 45.275 1.230 45.405 1.810 ;
        RECT 45.815 1.230 45.945 1.810 ;
        RECT 46.355 1.230 46.485 1.810 ;
        RECT 46.895 1.230 47.025 1.810 ;
        RECT 47.435 1.230 47.565 1.810 ;
        RECT 47.975 1.230 48.105 1.810 ;
        RECT 48.515 1.230 48.645 1.810 ;
        RECT 1.870 0.200 2.000 0.380 ;
        RECT 2.410 0.200 2.540 0.380 ;
        RECT 2.950 0.200 3.080 0.380 ;
        RECT 3.490 0.200 3.620 0.380 ;
        RECT 4.030 0.200 4.160 0.380 ;
        RECT 4.570 0.200 4.700 0.380 ;
        RECT 5.110 0.200 5.240 0.380 ;
        RECT 5.650 0.200 5.780 0.380 ;
        RECT 6.190 0.200 6.320 0.380 ;
        RECT 11.555 0.200 11.685 0.380 ;
        RECT 12.095 0.200 12.225 0.380 ;
        RECT 12.635 0.200 12.765 0.380 ;
        RECT 13.175 0.200 13.305 0.380 ;
        RECT 13.715 0.200 13.845 0.380 ;
        RECT 14.255 0.200 14.385 0.380 ;
        RECT 14.795 0.200 14.925 0.380 ;
        RECT 15.335 0.200 15.465 0.380 ;
        RECT 15.875 0.200 16.005 0.380 ;
        RECT 18.190 0.200 18.320 0.380 ;
        RECT 18.730 0.200 18.860 0.380 ;
        RECT 19.270 0.200 19.400 0.380 ;
        RECT 19.810 0.200 19.940 0.380 ;
        RECT 20.350 0.200 20.480 0.380 ;
        RECT 20.890 0.200 21.020 0.380 ;
        RECT 21.430 0.200 21.560 0.380 ;
        RECT 21.970 0.200 22.100 0.380 ;
        RECT 22.510 0.200 22.640 0.380 ;
        RECT 27.875 0.200 28.005 0.380 ;
        RECT 28.415 0.200 28.545 0.380 ;
        RECT 28.955 0.200 29.085 0.380 ;
        RECT 29.495 0.200 29.625 0.380 ;
        RECT 30.035 0.200 30.165 0.380 ;
        RECT 30.575 0.200 30.705 0.380 ;
        RECT 31.115 0.200 31.245 0.380 ;
        RECT 31.655 0.200 31.785 0.380 ;
        RECT 32.195 0.200 32.325 0.380 ;
        RECT 34.510 0.200 34.640 0.380 ;
        RECT 35.050 0.200 35.180 0.380 ;
        RECT 35.590 0.200 35.720 0.380 ;
        RECT 36.130 0.200 36.260 0.380 ;
        RECT 36.670 0.200 36.800 0.380 ;
        RECT 37.210 0.200 37.340 0.380 ;
        RECT 37.750 0.200 37.880 0.380 ;
        RECT 38.290 0.200 38.420 0.380 ;
        RECT 38.830 0.200 38.960 0.380 ;
        RECT 44.195 0.200 44.325 0.380 ;
        RECT 44.735 0.200 44.865 0.380 ;
        RECT 45.275 0.200 45.405 0.380 ;
        RECT 45.815 0.200 45.945 0.380 ;
        RECT 46.355 0.200 46.485 0.380 ;
        RECT 46.895 0.200 47.025 0.380 ;
        RECT 47.435 0.200 47.565 0.380 ;
        RECT 47.975 0.200 48.105 0.380 ;
        RECT 48.515 0.200 48.645 0.380 ;
      LAYER Metal1 ;
        RECT 7.830 2.040 7.990 3.160 ;
        RECT 8.910 2.040 9.070 3.160 ;
        RECT 9.990 2.040 10.150 3.160 ;
        RECT 24.150 2.040 24.310 3.160 ;
        RECT 25.230 2.040 25.390 3.160 ;
        RECT 26.310 2.040 26.470 3.160 ;
        RECT 40.470 2.040 40.630 3.160 ;
        RECT 41.550 2.040 41.710 3.160 ;
        RECT 42.630 2.040 42.790 3.160 ;
        RECT 6.810 1.880 11.110 2.040 ;
        RECT 23.130 1.880 27.430 2.040 ;
        RECT 39.450 1.880 43.750 2.040 ;
        RECT 7.830 0.505 7.990 1.880 ;
        RECT 8.910 0.505 9.070 1.880 ;
        RECT 9.990 0.505 10.150 1.880 ;
        RECT 24.150 0.505 24.310 1.880 ;
        RECT 25.230 0.505 25.390 1.880 ;
        RECT 26.310 0.505 26.470 1.880 ;
        RECT 40.470 0.505 40.630 1.880 ;
        RECT 41.550 0.505 41.710 1.880 ;
        RECT 42.630 0.505 42.790 1.880 ;
  END
END clkdrv3
END LIBRARY

