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
  SIZE 33.185 BY 48.600 ;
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
  OBS
    LAYER Metal1 ;
      RECT 1.000 0.410 1.380 48.190 ;
      RECT 1.000 48.190 33.155 48.570 ;
      RECT 1.380 0.030 33.155 0.410 ;
      RECT 32.775 0.410 33.155 48.190 ;
    LAYER Metal2 ;
      RECT 1.000 27.875 1.380 28.255 ;
      RECT 32.775 27.875 33.155 28.255 ;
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
    LAYER TopMetal1 ;
      RECT 2.920 9.480 31.235 13.150 ;
      RECT 2.920 13.150 4.815 42.980 ;
      RECT 2.920 42.980 31.235 46.650 ;
      RECT 6.460 14.790 27.700 27.245 ;
      RECT 6.460 27.245 16.260 28.885 ;
      RECT 6.460 28.885 27.700 41.340 ;
      RECT 17.900 27.245 27.700 28.885 ;
      RECT 29.340 13.150 31.235 42.980 ;
  END
END dac_array

END LIBRARY
