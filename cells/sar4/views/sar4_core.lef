# LEF abstract of sar4_core, written by slab.views.lef from cells/sar4_core/sar4_core.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sar4_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN sar4_core 0 0 ;
  SIZE 88.850 BY 79.750 ;
  SYMMETRY X Y ;
  PIN B0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 8.410 0.790 8.700 ;
    END
  END B0
  PIN B1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.910 0.790 8.200 ;
    END
  END B1
  PIN B2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.410 0.790 7.700 ;
    END
  END B2
  PIN B3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.910 0.790 7.200 ;
    END
  END B3
  PIN B4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.410 0.790 6.700 ;
    END
  END B4
  PIN B5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.910 0.790 6.200 ;
    END
  END B5
  PIN B6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.410 0.790 5.700 ;
    END
  END B6
  PIN B7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.910 0.790 5.200 ;
    END
  END B7
  PIN B8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 4.410 0.790 4.700 ;
    END
  END B8
  PIN B9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.910 0.790 4.200 ;
    END
  END B9
  PIN B10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.410 0.790 3.700 ;
    END
  END B10
  PIN B11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.910 0.790 3.200 ;
    END
  END B11
  PIN B12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.410 0.790 2.700 ;
    END
  END B12
  PIN B13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.910 0.790 2.200 ;
    END
  END B13
  PIN B14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.410 0.790 1.700 ;
    END
  END B14
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 25.140 42.820 26.780 44.460 ;
    END
  END TOP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 0.030 1.380 0.410 ;
    END
  END VSS
  PIN clk
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.805 2.070 57.385 2.360 ;
    END
  END clk
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.805 1.070 57.385 1.360 ;
    END
  END inn
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.805 13.840 57.385 14.130 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 56.805 10.840 57.385 11.130 ;
    END
  END outp
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 56.805 14.840 57.385 15.130 ;
    END
  END vdd
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.410 1.380 79.340 ;
      RECT 1.000 79.340 50.920 79.720 ;
      RECT 1.380 0.030 88.230 0.410 ;
      RECT 50.540 0.410 88.230 0.470 ;
      RECT 50.540 0.470 50.920 79.340 ;
      RECT 56.570 25.000 88.230 25.440 ;
      RECT 60.450 9.440 60.750 9.740 ;
      RECT 60.520 7.440 60.680 9.440 ;
      RECT 60.865 6.960 61.165 7.260 ;
      RECT 61.280 9.440 61.580 9.740 ;
      RECT 61.350 7.440 61.510 9.440 ;
      RECT 62.580 9.440 62.880 9.740 ;
      RECT 62.650 8.440 62.810 9.440 ;
      RECT 62.995 7.960 63.295 8.260 ;
      RECT 63.410 9.440 63.710 9.740 ;
      RECT 63.480 8.440 63.640 9.440 ;
      RECT 64.710 9.440 65.010 9.740 ;
      RECT 64.780 7.440 64.940 9.440 ;
      RECT 65.125 6.960 65.425 7.260 ;
      RECT 65.230 19.230 65.530 19.530 ;
      RECT 65.300 19.530 65.460 21.530 ;
      RECT 65.540 9.440 65.840 9.740 ;
      RECT 65.610 7.440 65.770 9.440 ;
      RECT 65.620 21.710 65.920 22.010 ;
      RECT 66.010 19.230 66.310 19.530 ;
      RECT 66.080 19.530 66.240 21.530 ;
      RECT 66.840 9.440 67.140 9.740 ;
      RECT 66.910 4.440 67.070 9.440 ;
      RECT 67.310 19.230 67.610 19.530 ;
      RECT 67.380 19.530 67.540 20.530 ;
      RECT 67.700 20.710 68.000 21.010 ;
      RECT 68.030 3.960 68.330 4.260 ;
      RECT 68.090 19.230 68.390 19.530 ;
      RECT 68.160 19.530 68.320 20.530 ;
      RECT 69.220 9.440 69.520 9.740 ;
      RECT 69.290 4.440 69.450 9.440 ;
      RECT 69.390 19.230 69.690 19.530 ;
      RECT 69.460 19.530 69.620 20.530 ;
      RECT 69.780 20.710 70.080 21.010 ;
      RECT 70.170 19.230 70.470 19.530 ;
      RECT 70.240 19.530 70.400 20.530 ;
      RECT 70.410 3.960 70.710 4.260 ;
      RECT 71.470 19.230 71.770 19.530 ;
      RECT 71.540 19.530 71.700 21.530 ;
      RECT 71.600 9.440 71.900 9.740 ;
      RECT 71.670 4.440 71.830 9.440 ;
      RECT 71.860 21.710 72.160 22.010 ;
      RECT 72.250 19.230 72.550 19.530 ;
      RECT 72.320 19.530 72.480 21.530 ;
      RECT 72.640 21.710 72.940 22.010 ;
      RECT 72.900 9.440 73.200 9.740 ;
      RECT 72.970 4.440 73.130 9.440 ;
      RECT 73.030 19.230 73.330 19.530 ;
      RECT 73.100 19.530 73.260 21.530 ;
      RECT 74.090 3.960 74.390 4.260 ;
      RECT 74.330 19.230 74.630 19.530 ;
      RECT 74.400 19.530 74.560 20.530 ;
      RECT 74.720 20.710 75.020 21.010 ;
      RECT 75.110 19.230 75.410 19.530 ;
      RECT 75.180 19.530 75.340 20.530 ;
      RECT 75.280 9.440 75.580 9.740 ;
      RECT 75.350 4.440 75.510 9.440 ;
      RECT 76.410 19.230 76.710 19.530 ;
      RECT 76.470 3.960 76.770 4.260 ;
      RECT 76.480 19.530 76.640 20.530 ;
      RECT 76.800 20.710 77.100 21.010 ;
      RECT 77.190 19.230 77.490 19.530 ;
      RECT 77.260 19.530 77.420 20.530 ;
      RECT 77.660 9.440 77.960 9.740 ;
      RECT 77.730 4.440 77.890 9.440 ;
      RECT 78.490 19.230 78.790 19.530 ;
      RECT 78.560 19.530 78.720 21.530 ;
      RECT 78.880 21.710 79.180 22.010 ;
      RECT 78.960 9.440 79.260 9.740 ;
      RECT 79.030 7.440 79.190 9.440 ;
      RECT 79.270 19.230 79.570 19.530 ;
      RECT 79.340 19.530 79.500 21.530 ;
      RECT 79.375 6.960 79.675 7.260 ;
      RECT 79.790 9.440 80.090 9.740 ;
      RECT 79.860 7.440 80.020 9.440 ;
      RECT 81.090 9.440 81.390 9.740 ;
      RECT 81.160 8.440 81.320 9.440 ;
      RECT 81.505 7.960 81.805 8.260 ;
      RECT 81.920 9.440 82.220 9.740 ;
      RECT 81.990 8.440 82.150 9.440 ;
      RECT 83.220 9.440 83.520 9.740 ;
      RECT 83.290 7.440 83.450 9.440 ;
      RECT 83.635 6.960 83.935 7.260 ;
      RECT 84.050 9.440 84.350 9.740 ;
      RECT 84.120 7.440 84.280 9.440 ;
    LAYER Metal2 ;
      RECT 1.000 43.450 1.380 43.830 ;
      RECT 50.540 43.450 50.920 43.830 ;
      RECT 56.760 25.030 57.140 25.410 ;
      RECT 57.260 0.060 57.640 0.440 ;
      RECT 60.455 9.445 60.745 14.630 ;
      RECT 60.870 1.070 61.160 7.255 ;
      RECT 61.285 9.445 61.575 14.630 ;
      RECT 62.585 9.445 62.875 14.630 ;
      RECT 63.000 1.070 63.290 8.255 ;
      RECT 63.415 9.445 63.705 14.630 ;
      RECT 64.715 9.445 65.005 14.630 ;
      RECT 65.130 1.070 65.420 7.255 ;
      RECT 65.235 14.840 65.525 19.525 ;
      RECT 65.545 9.445 65.835 14.630 ;
      RECT 65.625 21.715 65.915 24.400 ;
      RECT 66.015 14.840 66.305 19.525 ;
      RECT 66.845 9.445 67.135 14.630 ;
      RECT 67.315 14.840 67.605 19.525 ;
      RECT 67.705 20.715 67.995 24.400 ;
      RECT 68.035 1.070 68.325 4.255 ;
      RECT 68.095 14.840 68.385 19.525 ;
      RECT 69.225 9.445 69.515 14.630 ;
      RECT 69.395 14.840 69.685 19.525 ;
      RECT 69.785 20.715 70.075 24.400 ;
      RECT 70.175 14.840 70.465 19.525 ;
      RECT 70.415 1.070 70.705 4.255 ;
      RECT 71.475 14.840 71.765 19.525 ;
      RECT 71.605 9.445 71.895 14.630 ;
      RECT 71.865 21.715 72.155 24.400 ;
      RECT 72.255 14.840 72.545 19.525 ;
      RECT 72.645 21.715 72.935 24.400 ;
      RECT 72.905 9.445 73.195 14.630 ;
      RECT 73.035 14.840 73.325 19.525 ;
      RECT 74.095 1.070 74.385 4.255 ;
      RECT 74.335 14.840 74.625 19.525 ;
      RECT 74.725 20.715 75.015 24.400 ;
      RECT 75.115 14.840 75.405 19.525 ;
      RECT 75.285 9.445 75.575 14.630 ;
      RECT 76.415 14.840 76.705 19.525 ;
      RECT 76.475 1.070 76.765 4.255 ;
      RECT 76.805 20.715 77.095 24.400 ;
      RECT 77.195 14.840 77.485 19.525 ;
      RECT 77.665 9.445 77.955 14.630 ;
      RECT 78.495 14.840 78.785 19.525 ;
      RECT 78.885 21.715 79.175 24.400 ;
      RECT 78.965 9.445 79.255 14.630 ;
      RECT 79.275 14.840 79.565 19.525 ;
      RECT 79.380 1.070 79.670 7.255 ;
      RECT 79.795 9.445 80.085 14.630 ;
      RECT 81.095 9.445 81.385 14.630 ;
      RECT 81.510 1.070 81.800 8.255 ;
      RECT 81.925 9.445 82.215 14.630 ;
      RECT 83.225 9.445 83.515 14.630 ;
      RECT 83.640 1.070 83.930 7.255 ;
      RECT 84.055 9.445 84.345 14.630 ;
      RECT 87.160 0.060 87.540 0.440 ;
      RECT 87.660 25.030 88.040 25.410 ;
    LAYER Metal3 ;
      RECT 0.790 1.410 28.985 1.700 ;
      RECT 0.790 1.910 40.005 2.200 ;
      RECT 0.790 2.410 29.485 2.700 ;
      RECT 0.790 2.910 39.505 3.200 ;
      RECT 0.790 3.410 29.985 3.700 ;
      RECT 0.790 3.910 34.745 4.200 ;
      RECT 0.790 4.410 34.245 4.700 ;
      RECT 0.790 4.910 35.245 5.200 ;
      RECT 0.790 5.410 33.745 5.700 ;
      RECT 0.790 5.910 35.745 6.200 ;
      RECT 0.790 6.410 40.505 6.700 ;
      RECT 0.790 6.910 28.485 7.200 ;
      RECT 0.790 7.410 41.005 7.700 ;
      RECT 0.790 7.910 27.985 8.200 ;
      RECT 0.790 8.410 41.505 8.700 ;
      RECT 1.000 43.450 1.380 43.830 ;
      RECT 50.540 43.450 50.920 43.830 ;
      RECT 52.760 43.450 53.140 43.830 ;
      RECT 52.805 3.070 87.995 3.360 ;
      RECT 52.805 3.360 53.095 43.450 ;
      RECT 56.760 25.030 57.140 25.410 ;
      RECT 56.805 1.570 87.995 1.860 ;
      RECT 56.805 2.570 87.995 2.860 ;
      RECT 56.805 10.340 87.995 10.630 ;
      RECT 56.805 11.340 87.995 11.630 ;
      RECT 56.805 11.840 87.995 12.130 ;
      RECT 56.805 12.340 87.995 12.630 ;
      RECT 56.805 12.840 87.995 13.130 ;
      RECT 56.805 13.340 87.995 13.630 ;
      RECT 56.805 14.340 87.995 14.630 ;
      RECT 56.805 15.340 87.995 15.630 ;
      RECT 56.805 15.840 87.995 16.130 ;
      RECT 56.805 16.340 87.995 16.630 ;
      RECT 56.805 16.840 87.995 17.130 ;
      RECT 56.805 17.340 87.995 17.630 ;
      RECT 56.805 17.840 87.995 18.130 ;
      RECT 56.805 18.340 87.995 18.630 ;
      RECT 56.805 22.610 87.995 22.900 ;
      RECT 56.805 23.110 87.995 23.400 ;
      RECT 56.805 23.610 87.995 23.900 ;
      RECT 56.805 24.110 87.995 24.400 ;
      RECT 57.260 0.060 57.640 0.440 ;
      RECT 57.385 1.070 87.995 1.360 ;
      RECT 57.385 2.070 87.995 2.360 ;
      RECT 57.385 10.840 87.995 11.130 ;
      RECT 57.385 13.840 87.995 14.130 ;
      RECT 57.385 14.840 87.995 15.130 ;
      RECT 87.160 0.060 87.540 0.440 ;
      RECT 87.660 25.030 88.040 25.410 ;
    LAYER Metal4 ;
      RECT 1.000 43.450 1.380 43.830 ;
      RECT 10.415 8.410 10.705 24.265 ;
      RECT 10.915 7.410 11.205 34.025 ;
      RECT 11.415 6.410 11.705 43.785 ;
      RECT 11.915 1.910 12.205 53.545 ;
      RECT 12.415 2.910 12.705 63.305 ;
      RECT 16.175 5.910 16.465 24.265 ;
      RECT 16.675 4.910 16.965 34.025 ;
      RECT 17.175 3.910 17.465 43.785 ;
      RECT 17.675 4.410 17.965 53.545 ;
      RECT 18.175 5.410 18.465 63.305 ;
      RECT 21.935 3.410 22.225 24.265 ;
      RECT 22.435 2.410 22.725 34.025 ;
      RECT 22.935 1.410 23.225 43.785 ;
      RECT 23.435 6.910 23.725 53.545 ;
      RECT 23.935 7.910 24.225 63.305 ;
      RECT 27.695 7.910 27.985 24.265 ;
      RECT 28.195 6.910 28.485 34.025 ;
      RECT 28.695 1.410 28.985 43.785 ;
      RECT 29.195 2.410 29.485 53.545 ;
      RECT 29.695 3.410 29.985 63.305 ;
      RECT 33.455 5.410 33.745 24.265 ;
      RECT 33.955 4.410 34.245 34.025 ;
      RECT 34.455 3.910 34.745 43.785 ;
      RECT 34.955 4.910 35.245 53.545 ;
      RECT 35.455 5.910 35.745 63.305 ;
      RECT 39.215 2.910 39.505 24.265 ;
      RECT 39.715 1.910 40.005 34.025 ;
      RECT 40.215 6.410 40.505 43.785 ;
      RECT 40.715 7.410 41.005 53.545 ;
      RECT 41.215 8.410 41.505 63.305 ;
      RECT 50.540 43.450 50.920 43.830 ;
      RECT 52.760 43.450 53.140 43.830 ;
      RECT 56.805 14.840 57.095 25.365 ;
      RECT 57.305 0.105 57.595 14.630 ;
      RECT 57.805 2.070 58.095 24.400 ;
      RECT 58.305 10.840 58.595 15.630 ;
      RECT 58.805 11.840 59.095 16.130 ;
      RECT 59.305 2.570 59.595 23.400 ;
      RECT 85.205 1.570 85.495 23.900 ;
      RECT 85.705 12.840 85.995 17.630 ;
      RECT 86.205 13.840 86.495 18.130 ;
      RECT 86.705 2.070 86.995 24.400 ;
      RECT 87.205 0.105 87.495 14.630 ;
      RECT 87.705 14.840 87.995 25.365 ;
    LAYER Metal5 ;
      RECT 1.000 43.450 7.580 43.830 ;
      RECT 2.380 8.940 49.540 18.140 ;
      RECT 2.380 18.140 7.580 43.450 ;
      RECT 2.380 43.830 7.580 69.140 ;
      RECT 2.380 69.140 49.540 78.340 ;
      RECT 8.960 19.520 14.160 28.720 ;
      RECT 8.960 29.280 14.160 38.480 ;
      RECT 8.960 39.040 14.160 48.240 ;
      RECT 8.960 48.800 14.160 58.000 ;
      RECT 8.960 58.560 14.160 67.760 ;
      RECT 14.720 19.520 19.920 28.720 ;
      RECT 14.720 29.280 19.920 38.480 ;
      RECT 14.720 39.040 19.920 48.240 ;
      RECT 14.720 48.800 19.920 58.000 ;
      RECT 14.720 58.560 19.920 67.760 ;
      RECT 20.480 19.520 25.680 28.720 ;
      RECT 20.480 29.280 25.680 38.480 ;
      RECT 20.480 39.040 25.680 48.240 ;
      RECT 20.480 48.800 25.680 58.000 ;
      RECT 20.480 58.560 25.680 67.760 ;
      RECT 26.240 19.520 31.440 28.720 ;
      RECT 26.240 29.280 31.440 38.480 ;
      RECT 26.240 39.040 31.440 48.240 ;
      RECT 26.240 48.800 31.440 58.000 ;
      RECT 26.240 58.560 31.440 67.760 ;
      RECT 32.000 19.520 37.200 28.720 ;
      RECT 32.000 29.280 37.200 38.480 ;
      RECT 32.000 39.040 37.200 48.240 ;
      RECT 32.000 48.800 37.200 58.000 ;
      RECT 32.000 58.560 37.200 67.760 ;
      RECT 37.760 19.520 42.960 28.720 ;
      RECT 37.760 29.280 42.960 38.480 ;
      RECT 37.760 39.040 42.960 48.240 ;
      RECT 37.760 48.800 42.960 58.000 ;
      RECT 37.760 58.560 42.960 67.760 ;
      RECT 44.340 18.140 49.540 43.450 ;
      RECT 44.340 43.450 50.920 43.830 ;
      RECT 44.340 43.830 49.540 69.140 ;
      RECT 52.640 43.330 53.260 43.950 ;
    LAYER TopMetal1 ;
      RECT 2.920 9.480 49.000 17.600 ;
      RECT 2.920 17.600 7.040 69.680 ;
      RECT 2.920 69.680 49.000 77.800 ;
      RECT 8.680 19.240 43.240 42.820 ;
      RECT 8.680 42.820 25.140 44.460 ;
      RECT 8.680 44.460 43.240 68.040 ;
      RECT 26.780 42.820 43.240 44.460 ;
      RECT 44.880 17.600 49.000 69.680 ;
      RECT 52.000 42.690 53.900 44.590 ;
    LAYER TopMetal2 ;
      RECT 24.960 42.640 53.950 44.640 ;
  END
END sar4_core

END LIBRARY
