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
  SIZE 95.085 BY 90.600 ;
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
        RECT 28.260 48.245 29.900 49.885 ;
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
        RECT 63.040 2.070 63.620 2.360 ;
    END
  END clk
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.040 1.070 63.620 1.360 ;
    END
  END inn
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.040 13.840 63.620 14.130 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.040 10.840 63.620 11.130 ;
    END
  END outp
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 63.040 14.840 63.620 15.130 ;
    END
  END vdd
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.410 1.380 90.190 ;
      RECT 1.000 90.190 57.155 90.570 ;
      RECT 1.380 0.030 94.465 0.410 ;
      RECT 56.775 0.410 94.465 0.470 ;
      RECT 56.775 0.470 57.155 44.835 ;
      RECT 56.775 44.835 63.565 45.215 ;
      RECT 56.775 45.215 57.155 90.190 ;
      RECT 62.805 25.000 94.465 25.440 ;
      RECT 66.685 9.440 66.985 9.740 ;
      RECT 66.755 7.440 66.915 9.440 ;
      RECT 67.100 6.960 67.400 7.260 ;
      RECT 67.515 9.440 67.815 9.740 ;
      RECT 67.585 7.440 67.745 9.440 ;
      RECT 68.815 9.440 69.115 9.740 ;
      RECT 68.885 8.440 69.045 9.440 ;
      RECT 69.230 7.960 69.530 8.260 ;
      RECT 69.645 9.440 69.945 9.740 ;
      RECT 69.715 8.440 69.875 9.440 ;
      RECT 70.945 9.440 71.245 9.740 ;
      RECT 71.015 7.440 71.175 9.440 ;
      RECT 71.360 6.960 71.660 7.260 ;
      RECT 71.465 19.230 71.765 19.530 ;
      RECT 71.535 19.530 71.695 21.530 ;
      RECT 71.775 9.440 72.075 9.740 ;
      RECT 71.845 7.440 72.005 9.440 ;
      RECT 71.855 21.710 72.155 22.010 ;
      RECT 72.245 19.230 72.545 19.530 ;
      RECT 72.315 19.530 72.475 21.530 ;
      RECT 73.075 9.440 73.375 9.740 ;
      RECT 73.145 4.440 73.305 9.440 ;
      RECT 73.545 19.230 73.845 19.530 ;
      RECT 73.615 19.530 73.775 20.530 ;
      RECT 73.935 20.710 74.235 21.010 ;
      RECT 74.265 3.960 74.565 4.260 ;
      RECT 74.325 19.230 74.625 19.530 ;
      RECT 74.395 19.530 74.555 20.530 ;
      RECT 75.455 9.440 75.755 9.740 ;
      RECT 75.525 4.440 75.685 9.440 ;
      RECT 75.625 19.230 75.925 19.530 ;
      RECT 75.695 19.530 75.855 20.530 ;
      RECT 76.015 20.710 76.315 21.010 ;
      RECT 76.405 19.230 76.705 19.530 ;
      RECT 76.475 19.530 76.635 20.530 ;
      RECT 76.645 3.960 76.945 4.260 ;
      RECT 77.705 19.230 78.005 19.530 ;
      RECT 77.775 19.530 77.935 21.530 ;
      RECT 77.835 9.440 78.135 9.740 ;
      RECT 77.905 4.440 78.065 9.440 ;
      RECT 78.095 21.710 78.395 22.010 ;
      RECT 78.485 19.230 78.785 19.530 ;
      RECT 78.555 19.530 78.715 21.530 ;
      RECT 78.875 21.710 79.175 22.010 ;
      RECT 79.135 9.440 79.435 9.740 ;
      RECT 79.205 4.440 79.365 9.440 ;
      RECT 79.265 19.230 79.565 19.530 ;
      RECT 79.335 19.530 79.495 21.530 ;
      RECT 80.325 3.960 80.625 4.260 ;
      RECT 80.565 19.230 80.865 19.530 ;
      RECT 80.635 19.530 80.795 20.530 ;
      RECT 80.955 20.710 81.255 21.010 ;
      RECT 81.345 19.230 81.645 19.530 ;
      RECT 81.415 19.530 81.575 20.530 ;
      RECT 81.515 9.440 81.815 9.740 ;
      RECT 81.585 4.440 81.745 9.440 ;
      RECT 82.645 19.230 82.945 19.530 ;
      RECT 82.705 3.960 83.005 4.260 ;
      RECT 82.715 19.530 82.875 20.530 ;
      RECT 83.035 20.710 83.335 21.010 ;
      RECT 83.425 19.230 83.725 19.530 ;
      RECT 83.495 19.530 83.655 20.530 ;
      RECT 83.895 9.440 84.195 9.740 ;
      RECT 83.965 4.440 84.125 9.440 ;
      RECT 84.725 19.230 85.025 19.530 ;
      RECT 84.795 19.530 84.955 21.530 ;
      RECT 85.115 21.710 85.415 22.010 ;
      RECT 85.195 9.440 85.495 9.740 ;
      RECT 85.265 7.440 85.425 9.440 ;
      RECT 85.505 19.230 85.805 19.530 ;
      RECT 85.575 19.530 85.735 21.530 ;
      RECT 85.610 6.960 85.910 7.260 ;
      RECT 86.025 9.440 86.325 9.740 ;
      RECT 86.095 7.440 86.255 9.440 ;
      RECT 87.325 9.440 87.625 9.740 ;
      RECT 87.395 8.440 87.555 9.440 ;
      RECT 87.740 7.960 88.040 8.260 ;
      RECT 88.155 9.440 88.455 9.740 ;
      RECT 88.225 8.440 88.385 9.440 ;
      RECT 89.455 9.440 89.755 9.740 ;
      RECT 89.525 7.440 89.685 9.440 ;
      RECT 89.870 6.960 90.170 7.260 ;
      RECT 90.285 9.440 90.585 9.740 ;
      RECT 90.355 7.440 90.515 9.440 ;
    LAYER Metal2 ;
      RECT 1.000 48.875 1.380 49.255 ;
      RECT 56.775 48.875 57.155 49.255 ;
      RECT 62.995 25.030 63.375 25.410 ;
      RECT 63.185 44.835 63.565 45.215 ;
      RECT 63.495 0.060 63.875 0.440 ;
      RECT 66.690 9.445 66.980 14.630 ;
      RECT 67.105 1.070 67.395 7.255 ;
      RECT 67.520 9.445 67.810 14.630 ;
      RECT 68.820 9.445 69.110 14.630 ;
      RECT 69.235 1.070 69.525 8.255 ;
      RECT 69.650 9.445 69.940 14.630 ;
      RECT 70.950 9.445 71.240 14.630 ;
      RECT 71.365 1.070 71.655 7.255 ;
      RECT 71.470 14.840 71.760 19.525 ;
      RECT 71.780 9.445 72.070 14.630 ;
      RECT 71.860 21.715 72.150 24.400 ;
      RECT 72.250 14.840 72.540 19.525 ;
      RECT 73.080 9.445 73.370 14.630 ;
      RECT 73.550 14.840 73.840 19.525 ;
      RECT 73.940 20.715 74.230 24.400 ;
      RECT 74.270 1.070 74.560 4.255 ;
      RECT 74.330 14.840 74.620 19.525 ;
      RECT 75.460 9.445 75.750 14.630 ;
      RECT 75.630 14.840 75.920 19.525 ;
      RECT 76.020 20.715 76.310 24.400 ;
      RECT 76.410 14.840 76.700 19.525 ;
      RECT 76.650 1.070 76.940 4.255 ;
      RECT 77.710 14.840 78.000 19.525 ;
      RECT 77.840 9.445 78.130 14.630 ;
      RECT 78.100 21.715 78.390 24.400 ;
      RECT 78.490 14.840 78.780 19.525 ;
      RECT 78.880 21.715 79.170 24.400 ;
      RECT 79.140 9.445 79.430 14.630 ;
      RECT 79.270 14.840 79.560 19.525 ;
      RECT 80.330 1.070 80.620 4.255 ;
      RECT 80.570 14.840 80.860 19.525 ;
      RECT 80.960 20.715 81.250 24.400 ;
      RECT 81.350 14.840 81.640 19.525 ;
      RECT 81.520 9.445 81.810 14.630 ;
      RECT 82.650 14.840 82.940 19.525 ;
      RECT 82.710 1.070 83.000 4.255 ;
      RECT 83.040 20.715 83.330 24.400 ;
      RECT 83.430 14.840 83.720 19.525 ;
      RECT 83.900 9.445 84.190 14.630 ;
      RECT 84.730 14.840 85.020 19.525 ;
      RECT 85.120 21.715 85.410 24.400 ;
      RECT 85.200 9.445 85.490 14.630 ;
      RECT 85.510 14.840 85.800 19.525 ;
      RECT 85.615 1.070 85.905 7.255 ;
      RECT 86.030 9.445 86.320 14.630 ;
      RECT 87.330 9.445 87.620 14.630 ;
      RECT 87.745 1.070 88.035 8.255 ;
      RECT 88.160 9.445 88.450 14.630 ;
      RECT 89.460 9.445 89.750 14.630 ;
      RECT 89.875 1.070 90.165 7.255 ;
      RECT 90.290 9.445 90.580 14.630 ;
      RECT 93.395 0.060 93.775 0.440 ;
      RECT 93.895 25.030 94.275 25.410 ;
    LAYER Metal3 ;
      RECT 0.790 1.410 32.495 1.700 ;
      RECT 0.790 1.910 45.075 2.200 ;
      RECT 0.790 2.410 32.995 2.700 ;
      RECT 0.790 2.910 44.575 3.200 ;
      RECT 0.790 3.410 33.495 3.700 ;
      RECT 0.790 3.910 39.035 4.200 ;
      RECT 0.790 4.410 38.535 4.700 ;
      RECT 0.790 4.910 39.535 5.200 ;
      RECT 0.790 5.410 38.035 5.700 ;
      RECT 0.790 5.910 40.035 6.200 ;
      RECT 0.790 6.410 45.575 6.700 ;
      RECT 0.790 6.910 31.995 7.200 ;
      RECT 0.790 7.410 46.075 7.700 ;
      RECT 0.790 7.910 31.495 8.200 ;
      RECT 0.790 8.410 46.575 8.700 ;
      RECT 1.000 48.875 1.380 49.255 ;
      RECT 56.775 48.875 57.155 49.255 ;
      RECT 58.995 48.875 59.375 49.255 ;
      RECT 59.040 3.070 94.230 3.360 ;
      RECT 59.040 3.360 59.330 48.875 ;
      RECT 62.995 25.030 63.375 25.410 ;
      RECT 63.040 1.570 94.230 1.860 ;
      RECT 63.040 2.570 94.230 2.860 ;
      RECT 63.040 10.340 94.230 10.630 ;
      RECT 63.040 11.340 94.230 11.630 ;
      RECT 63.040 11.840 94.230 12.130 ;
      RECT 63.040 12.340 94.230 12.630 ;
      RECT 63.040 12.840 94.230 13.130 ;
      RECT 63.040 13.340 94.230 13.630 ;
      RECT 63.040 14.340 94.230 14.630 ;
      RECT 63.040 15.340 94.230 15.630 ;
      RECT 63.040 15.840 94.230 16.130 ;
      RECT 63.040 16.340 94.230 16.630 ;
      RECT 63.040 16.840 94.230 17.130 ;
      RECT 63.040 17.340 94.230 17.630 ;
      RECT 63.040 17.840 94.230 18.130 ;
      RECT 63.040 18.340 94.230 18.630 ;
      RECT 63.040 22.610 94.230 22.900 ;
      RECT 63.040 23.110 94.230 23.400 ;
      RECT 63.040 23.610 94.230 23.900 ;
      RECT 63.040 24.110 94.230 24.400 ;
      RECT 63.185 44.835 63.565 45.215 ;
      RECT 63.495 0.060 63.875 0.440 ;
      RECT 63.620 1.070 94.230 1.360 ;
      RECT 63.620 2.070 94.230 2.360 ;
      RECT 63.620 10.840 94.230 11.130 ;
      RECT 63.620 13.840 94.230 14.130 ;
      RECT 63.620 14.840 94.230 15.130 ;
      RECT 93.395 0.060 93.775 0.440 ;
      RECT 93.895 25.030 94.275 25.410 ;
    LAYER Metal4 ;
      RECT 1.000 48.875 1.380 49.255 ;
      RECT 11.585 8.410 11.875 26.590 ;
      RECT 12.085 7.410 12.375 37.900 ;
      RECT 12.585 6.410 12.875 49.210 ;
      RECT 13.085 1.910 13.375 60.520 ;
      RECT 13.585 2.910 13.875 71.830 ;
      RECT 18.125 5.910 18.415 26.590 ;
      RECT 18.625 4.910 18.915 37.900 ;
      RECT 19.125 3.910 19.415 49.210 ;
      RECT 19.625 4.410 19.915 60.520 ;
      RECT 20.125 5.410 20.415 71.830 ;
      RECT 24.665 3.410 24.955 26.590 ;
      RECT 25.165 2.410 25.455 37.900 ;
      RECT 25.665 1.410 25.955 49.210 ;
      RECT 26.165 6.910 26.455 60.520 ;
      RECT 26.665 7.910 26.955 71.830 ;
      RECT 31.205 7.910 31.495 26.590 ;
      RECT 31.705 6.910 31.995 37.900 ;
      RECT 32.205 1.410 32.495 49.210 ;
      RECT 32.705 2.410 32.995 60.520 ;
      RECT 33.205 3.410 33.495 71.830 ;
      RECT 37.745 5.410 38.035 26.590 ;
      RECT 38.245 4.410 38.535 37.900 ;
      RECT 38.745 3.910 39.035 49.210 ;
      RECT 39.245 4.910 39.535 60.520 ;
      RECT 39.745 5.910 40.035 71.830 ;
      RECT 44.285 2.910 44.575 26.590 ;
      RECT 44.785 1.910 45.075 37.900 ;
      RECT 45.285 6.410 45.575 49.210 ;
      RECT 45.785 7.410 46.075 60.520 ;
      RECT 46.285 8.410 46.575 71.830 ;
      RECT 56.775 48.875 57.155 49.255 ;
      RECT 58.995 48.875 59.375 49.255 ;
      RECT 63.040 14.840 63.330 25.365 ;
      RECT 63.185 44.835 63.565 45.215 ;
      RECT 63.540 0.105 63.830 14.630 ;
      RECT 64.040 2.070 64.330 24.400 ;
      RECT 64.540 10.840 64.830 15.630 ;
      RECT 65.040 11.840 65.330 16.130 ;
      RECT 65.540 2.570 65.830 23.400 ;
      RECT 91.440 1.570 91.730 23.900 ;
      RECT 91.940 12.840 92.230 17.630 ;
      RECT 92.440 13.840 92.730 18.130 ;
      RECT 92.940 2.070 93.230 24.400 ;
      RECT 93.440 0.105 93.730 14.630 ;
      RECT 93.940 14.840 94.230 25.365 ;
    LAYER Metal5 ;
      RECT 1.000 48.875 8.355 49.255 ;
      RECT 2.380 8.940 55.775 19.690 ;
      RECT 2.380 19.690 8.355 48.875 ;
      RECT 2.380 49.255 8.355 78.440 ;
      RECT 2.380 78.440 55.775 89.190 ;
      RECT 9.740 21.070 15.715 31.820 ;
      RECT 9.740 32.380 15.715 43.130 ;
      RECT 9.740 43.690 15.715 54.440 ;
      RECT 9.740 55.000 15.715 65.750 ;
      RECT 9.740 66.310 15.715 77.060 ;
      RECT 16.280 21.070 22.255 31.820 ;
      RECT 16.280 32.380 22.255 43.130 ;
      RECT 16.280 43.690 22.255 54.440 ;
      RECT 16.280 55.000 22.255 65.750 ;
      RECT 16.280 66.310 22.255 77.060 ;
      RECT 22.820 21.070 28.795 31.820 ;
      RECT 22.820 32.380 28.795 43.130 ;
      RECT 22.820 43.690 28.795 54.440 ;
      RECT 22.820 55.000 28.795 65.750 ;
      RECT 22.820 66.310 28.795 77.060 ;
      RECT 29.360 21.070 35.335 31.820 ;
      RECT 29.360 32.380 35.335 43.130 ;
      RECT 29.360 43.690 35.335 54.440 ;
      RECT 29.360 55.000 35.335 65.750 ;
      RECT 29.360 66.310 35.335 77.060 ;
      RECT 35.900 21.070 41.875 31.820 ;
      RECT 35.900 32.380 41.875 43.130 ;
      RECT 35.900 43.690 41.875 54.440 ;
      RECT 35.900 55.000 41.875 65.750 ;
      RECT 35.900 66.310 41.875 77.060 ;
      RECT 42.440 21.070 48.415 31.820 ;
      RECT 42.440 32.380 48.415 43.130 ;
      RECT 42.440 43.690 48.415 54.440 ;
      RECT 42.440 55.000 48.415 65.750 ;
      RECT 42.440 66.310 48.415 77.060 ;
      RECT 49.800 19.690 55.775 48.875 ;
      RECT 49.800 48.875 57.155 49.255 ;
      RECT 49.800 49.255 55.775 78.440 ;
      RECT 58.875 48.755 59.495 49.375 ;
      RECT 63.185 44.835 71.645 53.295 ;
    LAYER TopMetal1 ;
      RECT 2.920 9.480 55.235 19.150 ;
      RECT 2.920 19.150 7.815 78.980 ;
      RECT 2.920 78.980 55.235 88.650 ;
      RECT 9.460 20.790 48.700 48.245 ;
      RECT 9.460 48.245 28.260 49.885 ;
      RECT 9.460 49.885 48.700 77.340 ;
      RECT 29.900 48.245 48.700 49.885 ;
      RECT 50.340 19.150 55.235 78.980 ;
      RECT 58.235 48.115 60.135 50.015 ;
      RECT 63.725 45.375 71.105 52.755 ;
    LAYER TopMetal2 ;
      RECT 28.080 48.065 68.415 50.065 ;
  END
END sar4_core

END LIBRARY
