# LEF abstract of dac_array, written by slab.views.lef from cells/dac_array/dac_array.py
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dac_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dac_array 0 0 ;
  SIZE 33.270 BY 48.810 ;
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
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.410 1.380 48.400 ;
      RECT 1.000 48.400 33.240 48.780 ;
      RECT 1.380 0.030 33.240 0.410 ;
      RECT 32.860 0.410 33.240 48.400 ;
    LAYER Metal2 ;
      RECT 1.000 27.980 1.380 28.360 ;
      RECT 32.860 27.980 33.240 28.360 ;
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
    LAYER TopMetal1 ;
      RECT 2.920 9.480 31.320 13.180 ;
      RECT 2.920 13.180 4.830 43.160 ;
      RECT 2.920 43.160 31.320 46.860 ;
      RECT 6.470 14.820 27.770 27.350 ;
      RECT 6.470 27.350 16.300 28.990 ;
      RECT 6.470 28.990 27.770 41.520 ;
      RECT 17.940 27.350 27.770 28.990 ;
      RECT 29.410 13.180 31.320 43.160 ;
  END
END dac_array

END LIBRARY
