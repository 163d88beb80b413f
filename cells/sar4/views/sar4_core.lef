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
  SIZE 71.170 BY 48.810 ;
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
        RECT 16.300 27.350 17.940 28.990 ;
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
        RECT 39.125 2.070 39.705 2.360 ;
    END
  END clk
  PIN inn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.125 1.070 39.705 1.360 ;
    END
  END inn
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.125 13.840 39.705 14.130 ;
    END
  END outn
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.125 10.840 39.705 11.130 ;
    END
  END outp
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 39.125 14.840 39.705 15.130 ;
    END
  END vdd
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.410 1.380 48.400 ;
      RECT 1.000 48.400 33.240 48.780 ;
      RECT 1.380 0.030 70.550 0.410 ;
      RECT 32.860 0.410 70.550 0.470 ;
      RECT 32.860 0.470 33.240 48.400 ;
      RECT 38.890 25.000 70.550 25.440 ;
      RECT 42.770 9.440 43.070 9.740 ;
      RECT 42.840 7.440 43.000 9.440 ;
      RECT 43.185 6.960 43.485 7.260 ;
      RECT 43.600 9.440 43.900 9.740 ;
      RECT 43.670 7.440 43.830 9.440 ;
      RECT 44.900 9.440 45.200 9.740 ;
      RECT 44.970 8.440 45.130 9.440 ;
      RECT 45.315 7.960 45.615 8.260 ;
      RECT 45.730 9.440 46.030 9.740 ;
      RECT 45.800 8.440 45.960 9.440 ;
      RECT 47.030 9.440 47.330 9.740 ;
      RECT 47.100 7.440 47.260 9.440 ;
      RECT 47.445 6.960 47.745 7.260 ;
      RECT 47.550 19.230 47.850 19.530 ;
      RECT 47.620 19.530 47.780 21.530 ;
      RECT 47.860 9.440 48.160 9.740 ;
      RECT 47.930 7.440 48.090 9.440 ;
      RECT 47.940 21.710 48.240 22.010 ;
      RECT 48.330 19.230 48.630 19.530 ;
      RECT 48.400 19.530 48.560 21.530 ;
      RECT 49.160 9.440 49.460 9.740 ;
      RECT 49.230 4.440 49.390 9.440 ;
      RECT 49.630 19.230 49.930 19.530 ;
      RECT 49.700 19.530 49.860 20.530 ;
      RECT 50.020 20.710 50.320 21.010 ;
      RECT 50.350 3.960 50.650 4.260 ;
      RECT 50.410 19.230 50.710 19.530 ;
      RECT 50.480 19.530 50.640 20.530 ;
      RECT 51.540 9.440 51.840 9.740 ;
      RECT 51.610 4.440 51.770 9.440 ;
      RECT 51.710 19.230 52.010 19.530 ;
      RECT 51.780 19.530 51.940 20.530 ;
      RECT 52.100 20.710 52.400 21.010 ;
      RECT 52.490 19.230 52.790 19.530 ;
      RECT 52.560 19.530 52.720 20.530 ;
      RECT 52.730 3.960 53.030 4.260 ;
      RECT 53.790 19.230 54.090 19.530 ;
      RECT 53.860 19.530 54.020 21.530 ;
      RECT 53.920 9.440 54.220 9.740 ;
      RECT 53.990 4.440 54.150 9.440 ;
      RECT 54.180 21.710 54.480 22.010 ;
      RECT 54.570 19.230 54.870 19.530 ;
      RECT 54.640 19.530 54.800 21.530 ;
      RECT 54.960 21.710 55.260 22.010 ;
      RECT 55.220 9.440 55.520 9.740 ;
      RECT 55.290 4.440 55.450 9.440 ;
      RECT 55.350 19.230 55.650 19.530 ;
      RECT 55.420 19.530 55.580 21.530 ;
      RECT 56.410 3.960 56.710 4.260 ;
      RECT 56.650 19.230 56.950 19.530 ;
      RECT 56.720 19.530 56.880 20.530 ;
      RECT 57.040 20.710 57.340 21.010 ;
      RECT 57.430 19.230 57.730 19.530 ;
      RECT 57.500 19.530 57.660 20.530 ;
      RECT 57.600 9.440 57.900 9.740 ;
      RECT 57.670 4.440 57.830 9.440 ;
      RECT 58.730 19.230 59.030 19.530 ;
      RECT 58.790 3.960 59.090 4.260 ;
      RECT 58.800 19.530 58.960 20.530 ;
      RECT 59.120 20.710 59.420 21.010 ;
      RECT 59.510 19.230 59.810 19.530 ;
      RECT 59.580 19.530 59.740 20.530 ;
      RECT 59.980 9.440 60.280 9.740 ;
      RECT 60.050 4.440 60.210 9.440 ;
      RECT 60.810 19.230 61.110 19.530 ;
      RECT 60.880 19.530 61.040 21.530 ;
      RECT 61.200 21.710 61.500 22.010 ;
      RECT 61.280 9.440 61.580 9.740 ;
      RECT 61.350 7.440 61.510 9.440 ;
      RECT 61.590 19.230 61.890 19.530 ;
      RECT 61.660 19.530 61.820 21.530 ;
      RECT 61.695 6.960 61.995 7.260 ;
      RECT 62.110 9.440 62.410 9.740 ;
      RECT 62.180 7.440 62.340 9.440 ;
      RECT 63.410 9.440 63.710 9.740 ;
      RECT 63.480 8.440 63.640 9.440 ;
      RECT 63.825 7.960 64.125 8.260 ;
      RECT 64.240 9.440 64.540 9.740 ;
      RECT 64.310 8.440 64.470 9.440 ;
      RECT 65.540 9.440 65.840 9.740 ;
      RECT 65.610 7.440 65.770 9.440 ;
      RECT 65.955 6.960 66.255 7.260 ;
      RECT 66.370 9.440 66.670 9.740 ;
      RECT 66.440 7.440 66.600 9.440 ;
    LAYER Metal2 ;
      RECT 1.000 27.980 1.380 28.360 ;
      RECT 32.860 27.980 33.240 28.360 ;
      RECT 39.080 25.030 39.460 25.410 ;
      RECT 39.580 0.060 39.960 0.440 ;
      RECT 42.775 9.445 43.065 14.630 ;
      RECT 43.190 1.070 43.480 7.255 ;
      RECT 43.605 9.445 43.895 14.630 ;
      RECT 44.905 9.445 45.195 14.630 ;
      RECT 45.320 1.070 45.610 8.255 ;
      RECT 45.735 9.445 46.025 14.630 ;
      RECT 47.035 9.445 47.325 14.630 ;
      RECT 47.450 1.070 47.740 7.255 ;
      RECT 47.555 14.840 47.845 19.525 ;
      RECT 47.865 9.445 48.155 14.630 ;
      RECT 47.945 21.715 48.235 24.400 ;
      RECT 48.335 14.840 48.625 19.525 ;
      RECT 49.165 9.445 49.455 14.630 ;
      RECT 49.635 14.840 49.925 19.525 ;
      RECT 50.025 20.715 50.315 24.400 ;
      RECT 50.355 1.070 50.645 4.255 ;
      RECT 50.415 14.840 50.705 19.525 ;
      RECT 51.545 9.445 51.835 14.630 ;
      RECT 51.715 14.840 52.005 19.525 ;
      RECT 52.105 20.715 52.395 24.400 ;
      RECT 52.495 14.840 52.785 19.525 ;
      RECT 52.735 1.070 53.025 4.255 ;
      RECT 53.795 14.840 54.085 19.525 ;
      RECT 53.925 9.445 54.215 14.630 ;
      RECT 54.185 21.715 54.475 24.400 ;
      RECT 54.575 14.840 54.865 19.525 ;
      RECT 54.965 21.715 55.255 24.400 ;
      RECT 55.225 9.445 55.515 14.630 ;
      RECT 55.355 14.840 55.645 19.525 ;
      RECT 56.415 1.070 56.705 4.255 ;
      RECT 56.655 14.840 56.945 19.525 ;
      RECT 57.045 20.715 57.335 24.400 ;
      RECT 57.435 14.840 57.725 19.525 ;
      RECT 57.605 9.445 57.895 14.630 ;
      RECT 58.735 14.840 59.025 19.525 ;
      RECT 58.795 1.070 59.085 4.255 ;
      RECT 59.125 20.715 59.415 24.400 ;
      RECT 59.515 14.840 59.805 19.525 ;
      RECT 59.985 9.445 60.275 14.630 ;
      RECT 60.815 14.840 61.105 19.525 ;
      RECT 61.205 21.715 61.495 24.400 ;
      RECT 61.285 9.445 61.575 14.630 ;
      RECT 61.595 14.840 61.885 19.525 ;
      RECT 61.700 1.070 61.990 7.255 ;
      RECT 62.115 9.445 62.405 14.630 ;
      RECT 63.415 9.445 63.705 14.630 ;
      RECT 63.830 1.070 64.120 8.255 ;
      RECT 64.245 9.445 64.535 14.630 ;
      RECT 65.545 9.445 65.835 14.630 ;
      RECT 65.960 1.070 66.250 7.255 ;
      RECT 66.375 9.445 66.665 14.630 ;
      RECT 69.480 0.060 69.860 0.440 ;
      RECT 69.980 25.030 70.360 25.410 ;
    LAYER Metal3 ;
      RECT 0.790 1.410 19.040 1.700 ;
      RECT 0.790 1.910 25.640 2.200 ;
      RECT 0.790 2.410 19.540 2.700 ;
      RECT 0.790 2.910 25.140 3.200 ;
      RECT 0.790 3.410 20.040 3.700 ;
      RECT 0.790 3.910 22.590 4.200 ;
      RECT 0.790 4.410 22.090 4.700 ;
      RECT 0.790 4.910 23.090 5.200 ;
      RECT 0.790 5.410 21.590 5.700 ;
      RECT 0.790 5.910 23.590 6.200 ;
      RECT 0.790 6.410 26.140 6.700 ;
      RECT 0.790 6.910 18.540 7.200 ;
      RECT 0.790 7.410 26.640 7.700 ;
      RECT 0.790 7.910 18.040 8.200 ;
      RECT 0.790 8.410 27.140 8.700 ;
      RECT 1.000 27.980 1.380 28.360 ;
      RECT 32.860 27.980 33.240 28.360 ;
      RECT 35.080 27.980 35.460 28.360 ;
      RECT 35.125 3.070 70.315 3.360 ;
      RECT 35.125 3.360 35.415 27.980 ;
      RECT 39.080 25.030 39.460 25.410 ;
      RECT 39.125 1.570 70.315 1.860 ;
      RECT 39.125 2.570 70.315 2.860 ;
      RECT 39.125 10.340 70.315 10.630 ;
      RECT 39.125 11.340 70.315 11.630 ;
      RECT 39.125 11.840 70.315 12.130 ;
      RECT 39.125 12.340 70.315 12.630 ;
      RECT 39.125 12.840 70.315 13.130 ;
      RECT 39.125 13.340 70.315 13.630 ;
      RECT 39.125 14.340 70.315 14.630 ;
      RECT 39.125 15.340 70.315 15.630 ;
      RECT 39.125 15.840 70.315 16.130 ;
      RECT 39.125 16.340 70.315 16.630 ;
      RECT 39.125 16.840 70.315 17.130 ;
      RECT 39.125 17.340 70.315 17.630 ;
      RECT 39.125 17.840 70.315 18.130 ;
      RECT 39.125 18.340 70.315 18.630 ;
      RECT 39.125 22.610 70.315 22.900 ;
      RECT 39.125 23.110 70.315 23.400 ;
      RECT 39.125 23.610 70.315 23.900 ;
      RECT 39.125 24.110 70.315 24.400 ;
      RECT 39.580 0.060 39.960 0.440 ;
      RECT 39.705 1.070 70.315 1.360 ;
      RECT 39.705 2.070 70.315 2.360 ;
      RECT 39.705 10.840 70.315 11.130 ;
      RECT 39.705 13.840 70.315 14.130 ;
      RECT 39.705 14.840 70.315 15.130 ;
      RECT 69.480 0.060 69.860 0.440 ;
      RECT 69.980 25.030 70.360 25.410 ;
    LAYER Metal4 ;
      RECT 1.000 27.980 1.380 28.360 ;
      RECT 7.100 8.410 7.390 17.635 ;
      RECT 7.600 7.410 7.890 22.975 ;
      RECT 8.100 6.410 8.390 28.315 ;
      RECT 8.600 1.910 8.890 33.655 ;
      RECT 9.100 2.910 9.390 38.995 ;
      RECT 10.650 5.910 10.940 17.635 ;
      RECT 11.150 4.910 11.440 22.975 ;
      RECT 11.650 3.910 11.940 28.315 ;
      RECT 12.150 4.410 12.440 33.655 ;
      RECT 12.650 5.410 12.940 38.995 ;
      RECT 14.200 3.410 14.490 17.635 ;
      RECT 14.700 2.410 14.990 22.975 ;
      RECT 15.200 1.410 15.490 28.315 ;
      RECT 15.700 6.910 15.990 33.655 ;
      RECT 16.200 7.910 16.490 38.995 ;
      RECT 17.750 7.910 18.040 17.635 ;
      RECT 18.250 6.910 18.540 22.975 ;
      RECT 18.750 1.410 19.040 28.315 ;
      RECT 19.250 2.410 19.540 33.655 ;
      RECT 19.750 3.410 20.040 38.995 ;
      RECT 21.300 5.410 21.590 17.635 ;
      RECT 21.800 4.410 22.090 22.975 ;
      RECT 22.300 3.910 22.590 28.315 ;
      RECT 22.800 4.910 23.090 33.655 ;
      RECT 23.300 5.910 23.590 38.995 ;
      RECT 24.850 2.910 25.140 17.635 ;
      RECT 25.350 1.910 25.640 22.975 ;
      RECT 25.850 6.410 26.140 28.315 ;
      RECT 26.350 7.410 26.640 33.655 ;
      RECT 26.850 8.410 27.140 38.995 ;
      RECT 32.860 27.980 33.240 28.360 ;
      RECT 35.080 27.980 35.460 28.360 ;
      RECT 39.125 14.840 39.415 25.365 ;
      RECT 39.625 0.105 39.915 14.630 ;
      RECT 40.125 2.070 40.415 24.400 ;
      RECT 40.625 10.840 40.915 15.630 ;
      RECT 41.125 11.840 41.415 16.130 ;
      RECT 41.625 2.570 41.915 23.400 ;
      RECT 67.525 1.570 67.815 23.900 ;
      RECT 68.025 12.840 68.315 17.630 ;
      RECT 68.525 13.840 68.815 18.130 ;
      RECT 69.025 2.070 69.315 24.400 ;
      RECT 69.525 0.105 69.815 14.630 ;
      RECT 70.025 14.840 70.315 25.365 ;
    LAYER Metal5 ;
      RECT 1.000 27.980 5.370 28.360 ;
      RECT 2.380 8.940 31.860 13.720 ;
      RECT 2.380 13.720 5.370 27.980 ;
      RECT 2.380 28.360 5.370 42.620 ;
      RECT 2.380 42.620 31.860 47.400 ;
      RECT 6.750 15.100 9.740 19.880 ;
      RECT 6.750 20.440 9.740 25.220 ;
      RECT 6.750 25.780 9.740 30.560 ;
      RECT 6.750 31.120 9.740 35.900 ;
      RECT 6.750 36.460 9.740 41.240 ;
      RECT 10.300 15.100 13.290 19.880 ;
      RECT 10.300 20.440 13.290 25.220 ;
      RECT 10.300 25.780 13.290 30.560 ;
      RECT 10.300 31.120 13.290 35.900 ;
      RECT 10.300 36.460 13.290 41.240 ;
      RECT 13.850 15.100 16.840 19.880 ;
      RECT 13.850 20.440 16.840 25.220 ;
      RECT 13.850 25.780 16.840 30.560 ;
      RECT 13.850 31.120 16.840 35.900 ;
      RECT 13.850 36.460 16.840 41.240 ;
      RECT 17.400 15.100 20.390 19.880 ;
      RECT 17.400 20.440 20.390 25.220 ;
      RECT 17.400 25.780 20.390 30.560 ;
      RECT 17.400 31.120 20.390 35.900 ;
      RECT 17.400 36.460 20.390 41.240 ;
      RECT 20.950 15.100 23.940 19.880 ;
      RECT 20.950 20.440 23.940 25.220 ;
      RECT 20.950 25.780 23.940 30.560 ;
      RECT 20.950 31.120 23.940 35.900 ;
      RECT 20.950 36.460 23.940 41.240 ;
      RECT 24.500 15.100 27.490 19.880 ;
      RECT 24.500 20.440 27.490 25.220 ;
      RECT 24.500 25.780 27.490 30.560 ;
      RECT 24.500 31.120 27.490 35.900 ;
      RECT 24.500 36.460 27.490 41.240 ;
      RECT 28.870 13.720 31.860 27.980 ;
      RECT 28.870 27.980 33.240 28.360 ;
      RECT 28.870 28.360 31.860 42.620 ;
      RECT 34.960 27.860 35.580 28.480 ;
    LAYER TopMetal1 ;
      RECT 2.920 9.480 31.320 13.180 ;
      RECT 2.920 13.180 4.830 43.160 ;
      RECT 2.920 43.160 31.320 46.860 ;
      RECT 6.470 14.820 27.770 27.350 ;
      RECT 6.470 27.350 16.300 28.990 ;
      RECT 6.470 28.990 27.770 41.520 ;
      RECT 17.940 27.350 27.770 28.990 ;
      RECT 29.410 13.180 31.320 43.160 ;
      RECT 34.320 27.220 36.220 29.120 ;
    LAYER TopMetal2 ;
      RECT 16.120 27.170 36.270 29.170 ;
  END
END sar4_core

END LIBRARY
