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
  SIZE 57.185 BY 90.600 ;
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
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.410 1.380 90.190 ;
      RECT 1.000 90.190 57.155 90.570 ;
      RECT 1.380 0.030 57.155 0.410 ;
      RECT 56.775 0.410 57.155 90.190 ;
    LAYER Metal2 ;
      RECT 1.000 48.875 1.380 49.255 ;
      RECT 56.775 48.875 57.155 49.255 ;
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
    LAYER TopMetal1 ;
      RECT 2.920 9.480 55.235 19.150 ;
      RECT 2.920 19.150 7.815 78.980 ;
      RECT 2.920 78.980 55.235 88.650 ;
      RECT 9.460 20.790 48.700 48.245 ;
      RECT 9.460 48.245 28.260 49.885 ;
      RECT 9.460 49.885 48.700 77.340 ;
      RECT 29.900 48.245 48.700 49.885 ;
      RECT 50.340 19.150 55.235 78.980 ;
  END
END dac_array

END LIBRARY
