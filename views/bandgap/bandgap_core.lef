# bandgap_core.lef
# Written by seawall.lef from bandgap_core.gds. Do not edit.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bandgap_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bandgap_core 0 0 ;
  SIZE 144.120 BY 97.880 ;
  SYMMETRY X Y ;
  PIN VA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.700 96.880 23.100 97.880 ;
    END
  END VA
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.000 0.000 6.400 1.000 ;
    END
  END VB
  PIN VBG
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.000 0.000 32.400 1.000 ;
    END
  END VBG
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 4.000 0.800 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.800 0.800 30.280 ;
      RECT 0.000 30.280 0.800 43.480 ;
      RECT 0.000 43.480 0.800 56.680 ;
      RECT 0.000 56.680 0.800 69.880 ;
      RECT 0.000 69.880 0.800 83.080 ;
      RECT 0.000 83.080 0.800 97.080 ;
      RECT 0.000 97.080 143.320 97.880 ;
      RECT 0.800 2.880 4.680 3.180 ;
      RECT 0.800 25.050 4.680 25.350 ;
      RECT 0.800 29.680 42.400 30.280 ;
      RECT 0.800 42.880 42.400 43.480 ;
      RECT 0.800 56.080 42.400 56.680 ;
      RECT 0.800 69.280 42.400 69.880 ;
      RECT 0.800 82.480 42.400 83.080 ;
      RECT 3.670 41.280 10.930 42.380 ;
      RECT 3.670 54.480 10.930 55.580 ;
      RECT 3.670 67.680 10.930 68.780 ;
      RECT 3.670 80.880 10.930 81.980 ;
      RECT 3.670 94.080 10.930 95.180 ;
      RECT 3.770 30.280 3.930 41.280 ;
      RECT 3.770 43.480 3.930 54.480 ;
      RECT 3.770 56.680 3.930 67.680 ;
      RECT 3.770 69.880 3.930 80.880 ;
      RECT 3.770 83.080 3.930 94.080 ;
      RECT 4.000 0.000 144.120 0.800 ;
      RECT 5.150 30.280 5.310 41.280 ;
      RECT 5.150 43.480 5.310 54.480 ;
      RECT 5.150 56.680 5.310 67.680 ;
      RECT 5.150 69.880 5.310 80.880 ;
      RECT 5.150 83.080 5.310 94.080 ;
      RECT 5.720 2.880 6.680 3.180 ;
      RECT 5.720 25.050 8.680 25.350 ;
      RECT 6.530 30.280 6.690 41.280 ;
      RECT 6.530 43.480 6.690 54.480 ;
      RECT 6.530 56.680 6.690 67.680 ;
      RECT 6.530 69.880 6.690 80.880 ;
      RECT 6.530 83.080 6.690 94.080 ;
      RECT 7.720 2.880 10.680 3.180 ;
      RECT 7.910 30.280 8.070 41.280 ;
      RECT 7.910 43.480 8.070 54.480 ;
      RECT 7.910 56.680 8.070 67.680 ;
      RECT 7.910 69.880 8.070 80.880 ;
      RECT 7.910 83.080 8.070 94.080 ;
      RECT 9.290 30.280 9.450 41.280 ;
      RECT 9.290 43.480 9.450 54.480 ;
      RECT 9.290 56.680 9.450 67.680 ;
      RECT 9.290 69.880 9.450 80.880 ;
      RECT 9.290 83.080 9.450 94.080 ;
      RECT 9.720 25.050 12.680 25.350 ;
      RECT 10.670 30.280 10.830 41.280 ;
      RECT 10.670 43.480 10.830 54.480 ;
      RECT 10.670 56.680 10.830 67.680 ;
      RECT 10.670 69.880 10.830 80.880 ;
      RECT 10.670 83.080 10.830 94.080 ;
      RECT 11.470 41.280 18.730 42.380 ;
      RECT 11.470 54.480 18.730 55.580 ;
      RECT 11.470 67.680 18.730 68.780 ;
      RECT 11.470 80.880 18.730 81.980 ;
      RECT 11.470 94.080 18.730 95.180 ;
      RECT 11.570 30.280 11.730 41.280 ;
      RECT 11.570 43.480 11.730 54.480 ;
      RECT 11.570 56.680 11.730 67.680 ;
      RECT 11.570 69.880 11.730 80.880 ;
      RECT 11.570 83.080 11.730 94.080 ;
      RECT 11.720 2.880 14.680 3.180 ;
      RECT 12.950 30.280 13.110 41.280 ;
      RECT 12.950 44.180 13.110 54.480 ;
      RECT 12.950 57.380 13.110 67.680 ;
      RECT 12.950 70.580 13.110 80.880 ;
      RECT 12.950 83.080 13.110 94.080 ;
      RECT 13.720 25.050 16.680 25.350 ;
      RECT 14.330 30.280 14.490 41.280 ;
      RECT 14.330 43.480 14.490 54.480 ;
      RECT 14.330 56.680 14.490 67.680 ;
      RECT 14.330 69.880 14.490 80.880 ;
      RECT 14.330 83.080 14.490 94.080 ;
      RECT 15.710 30.280 15.870 41.280 ;
      RECT 15.710 44.180 15.870 54.480 ;
      RECT 15.710 57.380 15.870 67.680 ;
      RECT 15.710 70.580 15.870 80.880 ;
      RECT 15.710 83.080 15.870 94.080 ;
      RECT 15.720 2.880 18.680 3.180 ;
      RECT 17.090 30.280 17.250 41.280 ;
      RECT 17.090 43.480 17.250 54.480 ;
      RECT 17.090 56.680 17.250 67.680 ;
      RECT 17.090 69.880 17.250 80.880 ;
      RECT 17.090 83.080 17.250 94.080 ;
      RECT 17.720 25.050 20.680 25.350 ;
      RECT 18.470 30.280 18.630 41.280 ;
      RECT 18.470 44.180 18.630 54.480 ;
      RECT 18.470 57.380 18.630 67.680 ;
      RECT 18.470 70.580 18.630 80.880 ;
      RECT 18.470 83.080 18.630 94.080 ;
      RECT 19.270 41.280 26.530 42.380 ;
      RECT 19.270 54.480 26.530 55.580 ;
      RECT 19.270 67.680 26.530 68.780 ;
      RECT 19.270 80.880 26.530 81.980 ;
      RECT 19.270 94.080 26.530 95.180 ;
      RECT 19.370 30.280 19.530 41.280 ;
      RECT 19.370 43.480 19.530 54.480 ;
      RECT 19.370 56.680 19.530 67.680 ;
      RECT 19.370 69.880 19.530 80.880 ;
      RECT 19.370 83.080 19.530 94.080 ;
      RECT 19.720 2.880 22.680 3.180 ;
      RECT 20.750 30.280 20.910 41.280 ;
      RECT 20.750 44.180 20.910 54.480 ;
      RECT 20.750 57.380 20.910 67.680 ;
      RECT 20.750 70.580 20.910 80.880 ;
      RECT 20.750 83.080 20.910 94.080 ;
      RECT 21.720 25.050 24.680 25.350 ;
      RECT 22.130 30.280 22.290 41.280 ;
      RECT 22.130 43.480 22.290 54.480 ;
      RECT 22.130 56.680 22.290 67.680 ;
      RECT 22.130 69.880 22.290 80.880 ;
      RECT 22.130 83.080 22.290 94.080 ;
      RECT 23.510 30.280 23.670 41.280 ;
      RECT 23.510 44.180 23.670 54.480 ;
      RECT 23.510 57.380 23.670 67.680 ;
      RECT 23.510 70.580 23.670 80.880 ;
      RECT 23.510 83.080 23.670 94.080 ;
      RECT 23.720 2.880 26.680 3.180 ;
      RECT 24.890 30.280 25.050 41.280 ;
      RECT 24.890 43.480 25.050 54.480 ;
      RECT 24.890 56.680 25.050 67.680 ;
      RECT 24.890 69.880 25.050 80.880 ;
      RECT 24.890 83.080 25.050 94.080 ;
      RECT 25.720 25.050 28.680 25.350 ;
      RECT 26.270 30.280 26.430 41.280 ;
      RECT 26.270 44.180 26.430 54.480 ;
      RECT 26.270 57.380 26.430 67.680 ;
      RECT 26.270 70.580 26.430 80.880 ;
      RECT 26.270 83.080 26.430 94.080 ;
      RECT 27.070 41.280 34.330 42.380 ;
      RECT 27.070 54.480 34.330 55.580 ;
      RECT 27.070 67.680 34.330 68.780 ;
      RECT 27.070 80.880 34.330 81.980 ;
      RECT 27.070 94.080 34.330 95.180 ;
      RECT 27.170 30.280 27.330 41.280 ;
      RECT 27.170 43.480 27.330 54.480 ;
      RECT 27.170 56.680 27.330 67.680 ;
      RECT 27.170 69.880 27.330 80.880 ;
      RECT 27.170 83.080 27.330 94.080 ;
      RECT 27.720 2.880 30.680 3.180 ;
      RECT 28.550 30.280 28.710 41.280 ;
      RECT 28.550 44.180 28.710 54.480 ;
      RECT 28.550 57.380 28.710 67.680 ;
      RECT 28.550 70.580 28.710 80.880 ;
      RECT 28.550 83.080 28.710 94.080 ;
      RECT 29.720 25.050 30.680 25.350 ;
      RECT 29.930 30.280 30.090 41.280 ;
      RECT 29.930 43.480 30.090 54.480 ;
      RECT 29.930 56.680 30.090 67.680 ;
      RECT 29.930 69.880 30.090 80.880 ;
      RECT 29.930 83.080 30.090 94.080 ;
      RECT 31.310 30.280 31.470 41.280 ;
      RECT 31.310 44.180 31.470 54.480 ;
      RECT 31.310 57.380 31.470 67.680 ;
      RECT 31.310 70.580 31.470 80.880 ;
      RECT 31.310 83.080 31.470 94.080 ;
      RECT 31.720 2.880 32.680 3.180 ;
      RECT 31.720 25.050 34.680 25.350 ;
      RECT 32.690 30.280 32.850 41.280 ;
      RECT 32.690 43.480 32.850 54.480 ;
      RECT 32.690 56.680 32.850 67.680 ;
      RECT 32.690 69.880 32.850 80.880 ;
      RECT 32.690 83.080 32.850 94.080 ;
      RECT 33.720 2.880 36.680 3.180 ;
      RECT 34.070 30.280 34.230 41.280 ;
      RECT 34.070 44.180 34.230 54.480 ;
      RECT 34.070 57.380 34.230 67.680 ;
      RECT 34.070 70.580 34.230 80.880 ;
      RECT 34.070 83.080 34.230 94.080 ;
      RECT 34.870 41.280 42.130 42.380 ;
      RECT 34.870 54.480 42.130 55.580 ;
      RECT 34.870 67.680 42.130 68.780 ;
      RECT 34.870 80.880 42.130 81.980 ;
      RECT 34.870 94.080 42.130 95.180 ;
      RECT 34.970 30.280 35.130 41.280 ;
      RECT 34.970 43.480 35.130 54.480 ;
      RECT 34.970 56.680 35.130 67.680 ;
      RECT 34.970 69.880 35.130 80.880 ;
      RECT 34.970 83.080 35.130 94.080 ;
      RECT 35.720 25.050 38.680 25.350 ;
      RECT 36.350 30.280 36.510 41.280 ;
      RECT 36.350 43.480 36.510 54.480 ;
      RECT 36.350 56.680 36.510 67.680 ;
      RECT 36.350 69.880 36.510 80.880 ;
      RECT 36.350 83.080 36.510 94.080 ;
      RECT 37.720 2.880 40.680 3.180 ;
      RECT 37.730 30.280 37.890 41.280 ;
      RECT 37.730 43.480 37.890 54.480 ;
      RECT 37.730 56.680 37.890 67.680 ;
      RECT 37.730 69.880 37.890 80.880 ;
      RECT 37.730 83.080 37.890 94.080 ;
      RECT 39.110 30.280 39.270 41.280 ;
      RECT 39.110 43.480 39.270 54.480 ;
      RECT 39.110 56.680 39.270 67.680 ;
      RECT 39.110 69.880 39.270 80.880 ;
      RECT 39.110 83.080 39.270 94.080 ;
      RECT 39.720 25.050 42.680 25.350 ;
      RECT 40.490 30.280 40.650 41.280 ;
      RECT 40.490 43.480 40.650 54.480 ;
      RECT 40.490 56.680 40.650 67.680 ;
      RECT 40.490 69.880 40.650 80.880 ;
      RECT 40.490 83.080 40.650 94.080 ;
      RECT 41.720 2.880 44.680 3.180 ;
      RECT 41.870 30.280 42.030 41.280 ;
      RECT 41.870 43.480 42.030 54.480 ;
      RECT 41.870 56.680 42.030 67.680 ;
      RECT 41.870 69.880 42.030 80.880 ;
      RECT 41.870 83.080 42.030 94.080 ;
      RECT 43.720 25.050 46.680 25.350 ;
      RECT 44.800 56.080 143.320 56.680 ;
      RECT 45.070 67.680 76.370 68.780 ;
      RECT 45.170 56.680 45.330 67.680 ;
      RECT 45.720 2.880 48.680 3.180 ;
      RECT 47.550 56.680 47.710 67.680 ;
      RECT 47.720 25.050 50.680 25.350 ;
      RECT 49.720 2.880 52.680 3.180 ;
      RECT 49.930 56.680 50.090 67.680 ;
      RECT 51.720 25.050 54.680 25.350 ;
      RECT 52.310 56.680 52.470 67.680 ;
      RECT 53.720 2.880 56.680 3.180 ;
      RECT 54.690 56.680 54.850 67.680 ;
      RECT 55.720 25.050 58.680 25.350 ;
      RECT 57.070 56.680 57.230 67.680 ;
      RECT 57.720 2.880 60.680 3.180 ;
      RECT 59.450 56.680 59.610 67.680 ;
      RECT 59.720 25.050 62.680 25.350 ;
      RECT 61.720 2.880 64.680 3.180 ;
      RECT 61.830 56.680 61.990 67.680 ;
      RECT 63.720 25.050 66.680 25.350 ;
      RECT 64.210 56.680 64.370 67.680 ;
      RECT 65.720 2.880 68.680 3.180 ;
      RECT 66.590 56.680 66.750 67.680 ;
      RECT 67.720 25.050 70.680 25.350 ;
      RECT 68.970 56.680 69.130 67.680 ;
      RECT 69.720 2.880 72.680 3.180 ;
      RECT 71.350 56.680 71.510 67.680 ;
      RECT 71.720 25.050 74.680 25.350 ;
      RECT 73.720 2.880 76.680 3.180 ;
      RECT 73.730 56.680 73.890 67.680 ;
      RECT 75.720 25.050 78.680 25.350 ;
      RECT 76.110 56.680 76.270 67.680 ;
      RECT 76.910 67.680 108.210 68.780 ;
      RECT 77.010 56.680 77.170 67.680 ;
      RECT 77.720 2.880 80.680 3.180 ;
      RECT 79.390 57.380 79.550 67.680 ;
      RECT 79.720 25.050 82.680 25.350 ;
      RECT 81.720 2.880 84.680 3.180 ;
      RECT 81.770 56.680 81.930 67.680 ;
      RECT 83.720 25.050 86.680 25.350 ;
      RECT 84.150 57.380 84.310 67.680 ;
      RECT 85.720 2.880 88.680 3.180 ;
      RECT 86.530 56.680 86.690 67.680 ;
      RECT 87.720 25.050 90.680 25.350 ;
      RECT 88.910 57.380 89.070 67.680 ;
      RECT 89.720 2.880 92.680 3.180 ;
      RECT 91.290 56.680 91.450 67.680 ;
      RECT 91.720 25.050 94.680 25.350 ;
      RECT 93.670 57.380 93.830 67.680 ;
      RECT 93.720 2.880 96.680 3.180 ;
      RECT 95.720 25.050 98.680 25.350 ;
      RECT 96.050 56.680 96.210 67.680 ;
      RECT 97.720 2.880 100.680 3.180 ;
      RECT 98.430 57.380 98.590 67.680 ;
      RECT 99.720 25.050 102.680 25.350 ;
      RECT 100.810 56.680 100.970 67.680 ;
      RECT 101.720 2.880 104.680 3.180 ;
      RECT 103.190 57.380 103.350 67.680 ;
      RECT 103.720 25.050 106.680 25.350 ;
      RECT 105.570 56.680 105.730 67.680 ;
      RECT 105.720 2.880 108.680 3.180 ;
      RECT 107.720 25.050 110.680 25.350 ;
      RECT 107.950 57.380 108.110 67.680 ;
      RECT 108.750 67.680 140.050 68.780 ;
      RECT 108.850 56.680 109.010 67.680 ;
      RECT 109.720 2.880 112.680 3.180 ;
      RECT 111.230 56.680 111.390 67.680 ;
      RECT 111.720 25.050 114.680 25.350 ;
      RECT 113.610 56.680 113.770 67.680 ;
      RECT 113.720 2.880 116.680 3.180 ;
      RECT 115.720 25.050 118.680 25.350 ;
      RECT 115.990 56.680 116.150 67.680 ;
      RECT 117.720 2.880 120.680 3.180 ;
      RECT 118.370 56.680 118.530 67.680 ;
      RECT 119.720 25.050 122.680 25.350 ;
      RECT 120.750 56.680 120.910 67.680 ;
      RECT 121.720 2.880 124.680 3.180 ;
      RECT 123.130 56.680 123.290 67.680 ;
      RECT 123.720 25.050 126.680 25.350 ;
      RECT 125.510 56.680 125.670 67.680 ;
      RECT 125.720 2.880 128.680 3.180 ;
      RECT 127.720 25.050 130.680 25.350 ;
      RECT 127.890 56.680 128.050 67.680 ;
      RECT 129.720 2.880 132.680 3.180 ;
      RECT 130.270 56.680 130.430 67.680 ;
      RECT 131.720 25.050 134.680 25.350 ;
      RECT 132.650 56.680 132.810 67.680 ;
      RECT 133.720 2.880 136.680 3.180 ;
      RECT 135.030 56.680 135.190 67.680 ;
      RECT 135.720 25.050 136.680 25.350 ;
      RECT 137.410 56.680 137.570 67.680 ;
      RECT 137.720 2.880 143.320 3.180 ;
      RECT 137.720 25.050 143.320 25.350 ;
      RECT 139.790 56.680 139.950 67.680 ;
      RECT 143.320 0.800 144.120 97.880 ;
    LAYER Metal2 ;
      RECT 6.000 1.000 6.400 3.230 ;
      RECT 11.500 54.530 43.100 54.830 ;
      RECT 11.500 67.730 43.100 68.030 ;
      RECT 11.500 80.930 43.500 81.230 ;
      RECT 22.675 68.030 23.125 68.705 ;
      RECT 30.000 25.000 30.400 26.600 ;
      RECT 30.400 26.200 43.500 26.600 ;
      RECT 32.000 1.000 32.400 3.230 ;
      RECT 43.100 26.600 43.500 80.930 ;
      RECT 76.940 67.730 141.020 68.030 ;
      RECT 136.000 25.000 141.420 25.400 ;
      RECT 141.020 25.400 141.420 97.880 ;
    LAYER Metal3 ;
      RECT 22.675 68.255 23.125 68.705 ;
      RECT 22.700 68.705 23.100 96.880 ;
  END
END bandgap_core

END LIBRARY
