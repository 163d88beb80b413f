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
  SIZE 71.085 BY 48.600 ;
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
        RECT 16.260 27.245 17.900 28.885 ;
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
        RECT 39.040 2.070 39.620 2.360 ;
    END
  END clk
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.040 1.070 39.620 1.360 ;
    END
  END inn
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.040 13.840 39.620 14.130 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.040 10.840 39.620 11.130 ;
    END
  END outp
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 39.040 14.840 39.620 15.130 ;
    END
  END vdd
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.410 1.380 48.190 ;
      RECT 1.000 48.190 33.155 48.570 ;
      RECT 1.380 0.030 70.465 0.410 ;
      RECT 32.775 0.410 70.465 0.470 ;
      RECT 32.775 0.470 33.155 48.190 ;
      RECT 38.805 25.000 70.465 25.440 ;
      RECT 42.685 9.440 42.985 9.740 ;
      RECT 42.755 7.440 42.915 9.440 ;
      RECT 43.100 6.960 43.400 7.260 ;
      RECT 43.515 9.440 43.815 9.740 ;
      RECT 43.585 7.440 43.745 9.440 ;
      RECT 44.815 9.440 45.115 9.740 ;
      RECT 44.885 8.440 45.045 9.440 ;
      RECT 45.230 7.960 45.530 8.260 ;
      RECT 45.645 9.440 45.945 9.740 ;
      RECT 45.715 8.440 45.875 9.440 ;
      RECT 46.945 9.440 47.245 9.740 ;
      RECT 47.015 7.440 47.175 9.440 ;
      RECT 47.360 6.960 47.660 7.260 ;
      RECT 47.465 19.230 47.765 19.530 ;
      RECT 47.535 19.530 47.695 21.530 ;
      RECT 47.775 9.440 48.075 9.740 ;
      RECT 47.845 7.440 48.005 9.440 ;
      RECT 47.855 21.710 48.155 22.010 ;
      RECT 48.245 19.230 48.545 19.530 ;
      RECT 48.315 19.530 48.475 21.530 ;
      RECT 49.075 9.440 49.375 9.740 ;
      RECT 49.145 4.440 49.305 9.440 ;
      RECT 49.545 19.230 49.845 19.530 ;
      RECT 49.615 19.530 49.775 20.530 ;
      RECT 49.935 20.710 50.235 21.010 ;
      RECT 50.265 3.960 50.565 4.260 ;
      RECT 50.325 19.230 50.625 19.530 ;
      RECT 50.395 19.530 50.555 20.530 ;
      RECT 51.455 9.440 51.755 9.740 ;
      RECT 51.525 4.440 51.685 9.440 ;
      RECT 51.625 19.230 51.925 19.530 ;
      RECT 51.695 19.530 51.855 20.530 ;
      RECT 52.015 20.710 52.315 21.010 ;
      RECT 52.405 19.230 52.705 19.530 ;
      RECT 52.475 19.530 52.635 20.530 ;
      RECT 52.645 3.960 52.945 4.260 ;
      RECT 53.705 19.230 54.005 19.530 ;
      RECT 53.775 19.530 53.935 21.530 ;
      RECT 53.835 9.440 54.135 9.740 ;
      RECT 53.905 4.440 54.065 9.440 ;
      RECT 54.095 21.710 54.395 22.010 ;
      RECT 54.485 19.230 54.785 19.530 ;
      RECT 54.555 19.530 54.715 21.530 ;
      RECT 54.875 21.710 55.175 22.010 ;
      RECT 55.135 9.440 55.435 9.740 ;
      RECT 55.205 4.440 55.365 9.440 ;
      RECT 55.265 19.230 55.565 19.530 ;
      RECT 55.335 19.530 55.495 21.530 ;
      RECT 56.325 3.960 56.625 4.260 ;
      RECT 56.565 19.230 56.865 19.530 ;
      RECT 56.635 19.530 56.795 20.530 ;
      RECT 56.955 20.710 57.255 21.010 ;
      RECT 57.345 19.230 57.645 19.530 ;
      RECT 57.415 19.530 57.575 20.530 ;
      RECT 57.515 9.440 57.815 9.740 ;
      RECT 57.585 4.440 57.745 9.440 ;
      RECT 58.645 19.230 58.945 19.530 ;
      RECT 58.705 3.960 59.005 4.260 ;
      RECT 58.715 19.530 58.875 20.530 ;
      RECT 59.035 20.710 59.335 21.010 ;
      RECT 59.425 19.230 59.725 19.530 ;
      RECT 59.495 19.530 59.655 20.530 ;
      RECT 59.895 9.440 60.195 9.740 ;
      RECT 59.965 4.440 60.125 9.440 ;
      RECT 60.725 19.230 61.025 19.530 ;
      RECT 60.795 19.530 60.955 21.530 ;
      RECT 61.115 21.710 61.415 22.010 ;
      RECT 61.195 9.440 61.495 9.740 ;
      RECT 61.265 7.440 61.425 9.440 ;
      RECT 61.505 19.230 61.805 19.530 ;
      RECT 61.575 19.530 61.735 21.530 ;
      RECT 61.610 6.960 61.910 7.260 ;
      RECT 62.025 9.440 62.325 9.740 ;
      RECT 62.095 7.440 62.255 9.440 ;
      RECT 63.325 9.440 63.625 9.740 ;
      RECT 63.395 8.440 63.555 9.440 ;
      RECT 63.740 7.960 64.040 8.260 ;
      RECT 64.155 9.440 64.455 9.740 ;
      RECT 64.225 8.440 64.385 9.440 ;
      RECT 65.455 9.440 65.755 9.740 ;
      RECT 65.525 7.440 65.685 9.440 ;
      RECT 65.870 6.960 66.170 7.260 ;
      RECT 66.285 9.440 66.585 9.740 ;
      RECT 66.355 7.440 66.515 9.440 ;
    LAYER Metal2 ;
      RECT 1.000 27.875 1.380 28.255 ;
      RECT 32.775 27.875 33.155 28.255 ;
      RECT 38.995 25.030 39.375 25.410 ;
      RECT 39.495 0.060 39.875 0.440 ;
      RECT 42.690 9.445 42.980 14.630 ;
      RECT 43.105 1.070 43.395 7.255 ;
      RECT 43.520 9.445 43.810 14.630 ;
      RECT 44.820 9.445 45.110 14.630 ;
      RECT 45.235 1.070 45.525 8.255 ;
      RECT 45.650 9.445 45.940 14.630 ;
      RECT 46.950 9.445 47.240 14.630 ;
      RECT 47.365 1.070 47.655 7.255 ;
      RECT 47.470 14.840 47.760 19.525 ;
      RECT 47.780 9.445 48.070 14.630 ;
      RECT 47.860 21.715 48.150 24.400 ;
      RECT 48.250 14.840 48.540 19.525 ;
      RECT 49.080 9.445 49.370 14.630 ;
      RECT 49.550 14.840 49.840 19.525 ;
      RECT 49.940 20.715 50.230 24.400 ;
      RECT 50.270 1.070 50.560 4.255 ;
      RECT 50.330 14.840 50.620 19.525 ;
      RECT 51.460 9.445 51.750 14.630 ;
      RECT 51.630 14.840 51.920 19.525 ;
      RECT 52.020 20.715 52.310 24.400 ;
      RECT 52.410 14.840 52.700 19.525 ;
      RECT 52.650 1.070 52.940 4.255 ;
      RECT 53.710 14.840 54.000 19.525 ;
      RECT 53.840 9.445 54.130 14.630 ;
      RECT 54.100 21.715 54.390 24.400 ;
      RECT 54.490 14.840 54.780 19.525 ;
      RECT 54.880 21.715 55.170 24.400 ;
      RECT 55.140 9.445 55.430 14.630 ;
      RECT 55.270 14.840 55.560 19.525 ;
      RECT 56.330 1.070 56.620 4.255 ;
      RECT 56.570 14.840 56.860 19.525 ;
      RECT 56.960 20.715 57.250 24.400 ;
      RECT 57.350 14.840 57.640 19.525 ;
      RECT 57.520 9.445 57.810 14.630 ;
      RECT 58.650 14.840 58.940 19.525 ;
      RECT 58.710 1.070 59.000 4.255 ;
      RECT 59.040 20.715 59.330 24.400 ;
      RECT 59.430 14.840 59.720 19.525 ;
      RECT 59.900 9.445 60.190 14.630 ;
      RECT 60.730 14.840 61.020 19.525 ;
      RECT 61.120 21.715 61.410 24.400 ;
      RECT 61.200 9.445 61.490 14.630 ;
      RECT 61.510 14.840 61.800 19.525 ;
      RECT 61.615 1.070 61.905 7.255 ;
      RECT 62.030 9.445 62.320 14.630 ;
      RECT 63.330 9.445 63.620 14.630 ;
      RECT 63.745 1.070 64.035 8.255 ;
      RECT 64.160 9.445 64.450 14.630 ;
      RECT 65.460 9.445 65.750 14.630 ;
      RECT 65.875 1.070 66.165 7.255 ;
      RECT 66.290 9.445 66.580 14.630 ;
      RECT 69.395 0.060 69.775 0.440 ;
      RECT 69.895 25.030 70.275 25.410 ;
    LAYER Metal3 ;
      RECT 0.790 1.410 18.995 1.700 ;
      RECT 0.790 1.910 25.575 2.200 ;
      RECT 0.790 2.410 19.495 2.700 ;
      RECT 0.790 2.910 25.075 3.200 ;
      RECT 0.790 3.410 19.995 3.700 ;
      RECT 0.790 3.910 22.535 4.200 ;
      RECT 0.790 4.410 22.035 4.700 ;
      RECT 0.790 4.910 23.035 5.200 ;
      RECT 0.790 5.410 21.535 5.700 ;
      RECT 0.790 5.910 23.535 6.200 ;
      RECT 0.790 6.410 26.075 6.700 ;
      RECT 0.790 6.910 18.495 7.200 ;
      RECT 0.790 7.410 26.575 7.700 ;
      RECT 0.790 7.910 17.995 8.200 ;
      RECT 0.790 8.410 27.075 8.700 ;
      RECT 1.000 27.875 1.380 28.255 ;
      RECT 32.775 27.875 33.155 28.255 ;
      RECT 34.995 27.875 35.375 28.255 ;
      RECT 35.040 3.070 70.230 3.360 ;
      RECT 35.040 3.360 35.330 27.875 ;
      RECT 38.995 25.030 39.375 25.410 ;
      RECT 39.040 1.570 70.230 1.860 ;
      RECT 39.040 2.570 70.230 2.860 ;
      RECT 39.040 10.340 70.230 10.630 ;
      RECT 39.040 11.340 70.230 11.630 ;
      RECT 39.040 11.840 70.230 12.130 ;
      RECT 39.040 12.340 70.230 12.630 ;
      RECT 39.040 12.840 70.230 13.130 ;
      RECT 39.040 13.340 70.230 13.630 ;
      RECT 39.040 14.340 70.230 14.630 ;
      RECT 39.040 15.340 70.230 15.630 ;
      RECT 39.040 15.840 70.230 16.130 ;
      RECT 39.040 16.340 70.230 16.630 ;
      RECT 39.040 16.840 70.230 17.130 ;
      RECT 39.040 17.340 70.230 17.630 ;
      RECT 39.040 17.840 70.230 18.130 ;
      RECT 39.040 18.340 70.230 18.630 ;
      RECT 39.040 22.610 70.230 22.900 ;
      RECT 39.040 23.110 70.230 23.400 ;
      RECT 39.040 23.610 70.230 23.900 ;
      RECT 39.040 24.110 70.230 24.400 ;
      RECT 39.495 0.060 39.875 0.440 ;
      RECT 39.620 1.070 70.230 1.360 ;
      RECT 39.620 2.070 70.230 2.360 ;
      RECT 39.620 10.840 70.230 11.130 ;
      RECT 39.620 13.840 70.230 14.130 ;
      RECT 39.620 14.840 70.230 15.130 ;
      RECT 69.395 0.060 69.775 0.440 ;
      RECT 69.895 25.030 70.275 25.410 ;
    LAYER Metal4 ;
      RECT 1.000 27.875 1.380 28.255 ;
      RECT 7.085 8.410 7.375 17.590 ;
      RECT 7.585 7.410 7.875 22.900 ;
      RECT 8.085 6.410 8.375 28.210 ;
      RECT 8.585 1.910 8.875 33.520 ;
      RECT 9.085 2.910 9.375 38.830 ;
      RECT 10.625 5.910 10.915 17.590 ;
      RECT 11.125 4.910 11.415 22.900 ;
      RECT 11.625 3.910 11.915 28.210 ;
      RECT 12.125 4.410 12.415 33.520 ;
      RECT 12.625 5.410 12.915 38.830 ;
      RECT 14.165 3.410 14.455 17.590 ;
      RECT 14.665 2.410 14.955 22.900 ;
      RECT 15.165 1.410 15.455 28.210 ;
      RECT 15.665 6.910 15.955 33.520 ;
      RECT 16.165 7.910 16.455 38.830 ;
      RECT 17.705 7.910 17.995 17.590 ;
      RECT 18.205 6.910 18.495 22.900 ;
      RECT 18.705 1.410 18.995 28.210 ;
      RECT 19.205 2.410 19.495 33.520 ;
      RECT 19.705 3.410 19.995 38.830 ;
      RECT 21.245 5.410 21.535 17.590 ;
      RECT 21.745 4.410 22.035 22.900 ;
      RECT 22.245 3.910 22.535 28.210 ;
      RECT 22.745 4.910 23.035 33.520 ;
      RECT 23.245 5.910 23.535 38.830 ;
      RECT 24.785 2.910 25.075 17.590 ;
      RECT 25.285 1.910 25.575 22.900 ;
      RECT 25.785 6.410 26.075 28.210 ;
      RECT 26.285 7.410 26.575 33.520 ;
      RECT 26.785 8.410 27.075 38.830 ;
      RECT 32.775 27.875 33.155 28.255 ;
      RECT 34.995 27.875 35.375 28.255 ;
      RECT 39.040 14.840 39.330 25.365 ;
      RECT 39.540 0.105 39.830 14.630 ;
      RECT 40.040 2.070 40.330 24.400 ;
      RECT 40.540 10.840 40.830 15.630 ;
      RECT 41.040 11.840 41.330 16.130 ;
      RECT 41.540 2.570 41.830 23.400 ;
      RECT 67.440 1.570 67.730 23.900 ;
      RECT 67.940 12.840 68.230 17.630 ;
      RECT 68.440 13.840 68.730 18.130 ;
      RECT 68.940 2.070 69.230 24.400 ;
      RECT 69.440 0.105 69.730 14.630 ;
      RECT 69.940 14.840 70.230 25.365 ;
    LAYER Metal5 ;
      RECT 1.000 27.875 5.355 28.255 ;
      RECT 2.380 8.940 31.775 13.690 ;
      RECT 2.380 13.690 5.355 27.875 ;
      RECT 2.380 28.255 5.355 42.440 ;
      RECT 2.380 42.440 31.775 47.190 ;
      RECT 6.740 15.070 9.715 19.820 ;
      RECT 6.740 20.380 9.715 25.130 ;
      RECT 6.740 25.690 9.715 30.440 ;
      RECT 6.740 31.000 9.715 35.750 ;
      RECT 6.740 36.310 9.715 41.060 ;
      RECT 10.280 15.070 13.255 19.820 ;
      RECT 10.280 20.380 13.255 25.130 ;
      RECT 10.280 25.690 13.255 30.440 ;
      RECT 10.280 31.000 13.255 35.750 ;
      RECT 10.280 36.310 13.255 41.060 ;
      RECT 13.820 15.070 16.795 19.820 ;
      RECT 13.820 20.380 16.795 25.130 ;
      RECT 13.820 25.690 16.795 30.440 ;
      RECT 13.820 31.000 16.795 35.750 ;
      RECT 13.820 36.310 16.795 41.060 ;
      RECT 17.360 15.070 20.335 19.820 ;
      RECT 17.360 20.380 20.335 25.130 ;
      RECT 17.360 25.690 20.335 30.440 ;
      RECT 17.360 31.000 20.335 35.750 ;
      RECT 17.360 36.310 20.335 41.060 ;
      RECT 20.900 15.070 23.875 19.820 ;
      RECT 20.900 20.380 23.875 25.130 ;
      RECT 20.900 25.690 23.875 30.440 ;
      RECT 20.900 31.000 23.875 35.750 ;
      RECT 20.900 36.310 23.875 41.060 ;
      RECT 24.440 15.070 27.415 19.820 ;
      RECT 24.440 20.380 27.415 25.130 ;
      RECT 24.440 25.690 27.415 30.440 ;
      RECT 24.440 31.000 27.415 35.750 ;
      RECT 24.440 36.310 27.415 41.060 ;
      RECT 28.800 13.690 31.775 27.875 ;
      RECT 28.800 27.875 33.155 28.255 ;
      RECT 28.800 28.255 31.775 42.440 ;
      RECT 34.875 27.755 35.495 28.375 ;
    LAYER TopMetal1 ;
      RECT 2.920 9.480 31.235 13.150 ;
      RECT 2.920 13.150 4.815 42.980 ;
      RECT 2.920 42.980 31.235 46.650 ;
      RECT 6.460 14.790 27.700 27.245 ;
      RECT 6.460 27.245 16.260 28.885 ;
      RECT 6.460 28.885 27.700 41.340 ;
      RECT 17.900 27.245 27.700 28.885 ;
      RECT 29.340 13.150 31.235 42.980 ;
      RECT 34.235 27.115 36.135 29.015 ;
    LAYER TopMetal2 ;
      RECT 16.080 27.065 36.185 29.065 ;
  END
END sar4_core

END LIBRARY
