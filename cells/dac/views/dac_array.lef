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
  SIZE 33.350 BY 48.950 ;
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
        RECT 16.340 27.420 17.980 29.060 ;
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
      RECT 1.000 0.410 1.380 48.540 ;
      RECT 1.000 48.540 33.320 48.920 ;
      RECT 1.380 0.030 33.320 0.410 ;
      RECT 32.940 0.410 33.320 48.540 ;
    LAYER Metal2 ;
      RECT 1.000 28.050 1.380 28.430 ;
      RECT 32.940 28.050 33.320 28.430 ;
    LAYER Metal3 ;
      RECT 0.790 1.410 19.085 1.700 ;
      RECT 0.790 1.910 25.705 2.200 ;
      RECT 0.790 2.410 19.585 2.700 ;
      RECT 0.790 2.910 25.205 3.200 ;
      RECT 0.790 3.410 20.085 3.700 ;
      RECT 0.790 3.910 22.645 4.200 ;
      RECT 0.790 4.410 22.145 4.700 ;
      RECT 0.790 4.910 23.145 5.200 ;
      RECT 0.790 5.410 21.645 5.700 ;
      RECT 0.790 5.910 23.645 6.200 ;
      RECT 0.790 6.410 26.205 6.700 ;
      RECT 0.790 6.910 18.585 7.200 ;
      RECT 0.790 7.410 26.705 7.700 ;
      RECT 0.790 7.910 18.085 8.200 ;
      RECT 0.790 8.410 27.205 8.700 ;
      RECT 1.000 28.050 1.380 28.430 ;
      RECT 32.940 28.050 33.320 28.430 ;
    LAYER Metal4 ;
      RECT 1.000 28.050 1.380 28.430 ;
      RECT 7.115 8.410 7.405 17.665 ;
      RECT 7.615 7.410 7.905 23.025 ;
      RECT 8.115 6.410 8.405 28.385 ;
      RECT 8.615 1.910 8.905 33.745 ;
      RECT 9.115 2.910 9.405 39.105 ;
      RECT 10.675 5.910 10.965 17.665 ;
      RECT 11.175 4.910 11.465 23.025 ;
      RECT 11.675 3.910 11.965 28.385 ;
      RECT 12.175 4.410 12.465 33.745 ;
      RECT 12.675 5.410 12.965 39.105 ;
      RECT 14.235 3.410 14.525 17.665 ;
      RECT 14.735 2.410 15.025 23.025 ;
      RECT 15.235 1.410 15.525 28.385 ;
      RECT 15.735 6.910 16.025 33.745 ;
      RECT 16.235 7.910 16.525 39.105 ;
      RECT 17.795 7.910 18.085 17.665 ;
      RECT 18.295 6.910 18.585 23.025 ;
      RECT 18.795 1.410 19.085 28.385 ;
      RECT 19.295 2.410 19.585 33.745 ;
      RECT 19.795 3.410 20.085 39.105 ;
      RECT 21.355 5.410 21.645 17.665 ;
      RECT 21.855 4.410 22.145 23.025 ;
      RECT 22.355 3.910 22.645 28.385 ;
      RECT 22.855 4.910 23.145 33.745 ;
      RECT 23.355 5.910 23.645 39.105 ;
      RECT 24.915 2.910 25.205 17.665 ;
      RECT 25.415 1.910 25.705 23.025 ;
      RECT 25.915 6.410 26.205 28.385 ;
      RECT 26.415 7.410 26.705 33.745 ;
      RECT 26.915 8.410 27.205 39.105 ;
      RECT 32.940 28.050 33.320 28.430 ;
    LAYER Metal5 ;
      RECT 1.000 28.050 5.380 28.430 ;
      RECT 2.380 8.940 31.940 13.740 ;
      RECT 2.380 13.740 5.380 28.050 ;
      RECT 2.380 28.430 5.380 42.740 ;
      RECT 2.380 42.740 31.940 47.540 ;
      RECT 6.760 15.120 9.760 19.920 ;
      RECT 6.760 20.480 9.760 25.280 ;
      RECT 6.760 25.840 9.760 30.640 ;
      RECT 6.760 31.200 9.760 36.000 ;
      RECT 6.760 36.560 9.760 41.360 ;
      RECT 10.320 15.120 13.320 19.920 ;
      RECT 10.320 20.480 13.320 25.280 ;
      RECT 10.320 25.840 13.320 30.640 ;
      RECT 10.320 31.200 13.320 36.000 ;
      RECT 10.320 36.560 13.320 41.360 ;
      RECT 13.880 15.120 16.880 19.920 ;
      RECT 13.880 20.480 16.880 25.280 ;
      RECT 13.880 25.840 16.880 30.640 ;
      RECT 13.880 31.200 16.880 36.000 ;
      RECT 13.880 36.560 16.880 41.360 ;
      RECT 17.440 15.120 20.440 19.920 ;
      RECT 17.440 20.480 20.440 25.280 ;
      RECT 17.440 25.840 20.440 30.640 ;
      RECT 17.440 31.200 20.440 36.000 ;
      RECT 17.440 36.560 20.440 41.360 ;
      RECT 21.000 15.120 24.000 19.920 ;
      RECT 21.000 20.480 24.000 25.280 ;
      RECT 21.000 25.840 24.000 30.640 ;
      RECT 21.000 31.200 24.000 36.000 ;
      RECT 21.000 36.560 24.000 41.360 ;
      RECT 24.560 15.120 27.560 19.920 ;
      RECT 24.560 20.480 27.560 25.280 ;
      RECT 24.560 25.840 27.560 30.640 ;
      RECT 24.560 31.200 27.560 36.000 ;
      RECT 24.560 36.560 27.560 41.360 ;
      RECT 28.940 13.740 31.940 28.050 ;
      RECT 28.940 28.050 33.320 28.430 ;
      RECT 28.940 28.430 31.940 42.740 ;
    LAYER TopMetal1 ;
      RECT 2.920 9.480 31.400 13.200 ;
      RECT 2.920 13.200 4.840 43.280 ;
      RECT 2.920 43.280 31.400 47.000 ;
      RECT 6.480 14.840 27.840 27.420 ;
      RECT 6.480 27.420 16.340 29.060 ;
      RECT 6.480 29.060 27.840 41.640 ;
      RECT 17.980 27.420 27.840 29.060 ;
      RECT 29.480 13.200 31.400 43.280 ;
  END
END dac_array

END LIBRARY
