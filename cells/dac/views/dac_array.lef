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
  SIZE 50.950 BY 79.750 ;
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
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.410 1.380 79.340 ;
      RECT 1.000 79.340 50.920 79.720 ;
      RECT 1.380 0.030 50.920 0.410 ;
      RECT 50.540 0.410 50.920 79.340 ;
    LAYER Metal2 ;
      RECT 1.000 43.450 1.380 43.830 ;
      RECT 50.540 43.450 50.920 43.830 ;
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
    LAYER TopMetal1 ;
      RECT 2.920 9.480 49.000 17.600 ;
      RECT 2.920 17.600 7.040 69.680 ;
      RECT 2.920 69.680 49.000 77.800 ;
      RECT 8.680 19.240 43.240 42.820 ;
      RECT 8.680 42.820 25.140 44.460 ;
      RECT 8.680 44.460 43.240 68.040 ;
      RECT 26.780 42.820 43.240 44.460 ;
      RECT 44.880 17.600 49.000 69.680 ;
  END
END dac_array

END LIBRARY
