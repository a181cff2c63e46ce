# bandgap_core.lef
# Written by seawall.lef from bandgap_core.gds. Do not edit.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bandgap_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bandgap_core 0 0 ;
  SIZE 129.600 BY 99.370 ;
  SYMMETRY X Y ;
  PIN VA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.250 98.370 29.650 99.370 ;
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
      RECT 0.000 0.800 0.800 31.770 ;
      RECT 0.000 31.770 0.800 44.970 ;
      RECT 0.000 44.970 0.800 58.170 ;
      RECT 0.000 58.170 0.800 71.370 ;
      RECT 0.000 71.370 0.800 84.570 ;
      RECT 0.000 84.570 0.800 98.570 ;
      RECT 0.000 98.570 128.800 99.370 ;
      RECT 0.800 2.880 4.680 3.180 ;
      RECT 0.800 26.540 4.680 26.840 ;
      RECT 0.800 31.170 55.500 31.770 ;
      RECT 0.800 44.370 55.500 44.970 ;
      RECT 0.800 57.570 55.500 58.170 ;
      RECT 0.800 70.770 55.500 71.370 ;
      RECT 0.800 83.970 55.500 84.570 ;
      RECT 3.770 31.770 3.930 42.770 ;
      RECT 3.770 42.770 13.290 43.870 ;
      RECT 3.770 44.970 3.930 55.970 ;
      RECT 3.770 55.970 13.290 57.070 ;
      RECT 3.770 58.170 3.930 69.170 ;
      RECT 3.770 69.170 13.290 70.270 ;
      RECT 3.770 71.370 3.930 82.370 ;
      RECT 3.770 82.370 13.290 83.470 ;
      RECT 3.770 84.570 3.930 95.570 ;
      RECT 3.770 95.570 13.290 96.670 ;
      RECT 4.000 0.000 129.600 0.800 ;
      RECT 5.720 2.880 6.680 3.180 ;
      RECT 5.720 26.540 8.680 26.840 ;
      RECT 6.150 31.770 6.310 42.770 ;
      RECT 6.150 44.970 6.310 55.970 ;
      RECT 6.150 58.170 6.310 69.170 ;
      RECT 6.150 71.370 6.310 82.370 ;
      RECT 6.150 84.570 6.310 95.570 ;
      RECT 7.720 2.880 10.680 3.180 ;
      RECT 8.530 31.770 8.690 42.770 ;
      RECT 8.530 44.970 8.690 55.970 ;
      RECT 8.530 58.170 8.690 69.170 ;
      RECT 8.530 71.370 8.690 82.370 ;
      RECT 8.530 84.570 8.690 95.570 ;
      RECT 9.720 26.540 12.680 26.840 ;
      RECT 10.910 31.770 11.070 42.770 ;
      RECT 10.910 44.970 11.070 55.970 ;
      RECT 10.910 58.170 11.070 69.170 ;
      RECT 10.910 71.370 11.070 82.370 ;
      RECT 10.910 84.570 11.070 95.570 ;
      RECT 11.720 2.880 14.680 3.180 ;
      RECT 13.290 31.770 13.450 43.870 ;
      RECT 13.290 44.970 13.450 57.070 ;
      RECT 13.290 58.170 13.450 70.270 ;
      RECT 13.290 71.370 13.450 83.470 ;
      RECT 13.290 84.570 13.450 96.670 ;
      RECT 13.720 26.540 16.680 26.840 ;
      RECT 14.190 31.770 14.350 42.770 ;
      RECT 14.190 42.770 23.710 43.870 ;
      RECT 14.190 44.970 14.350 55.970 ;
      RECT 14.190 55.970 23.710 57.070 ;
      RECT 14.190 58.170 14.350 69.170 ;
      RECT 14.190 69.170 23.710 70.270 ;
      RECT 14.190 71.370 14.350 82.370 ;
      RECT 14.190 82.370 23.710 83.470 ;
      RECT 14.190 84.570 14.350 95.570 ;
      RECT 14.190 95.570 23.710 96.670 ;
      RECT 15.720 2.880 18.680 3.180 ;
      RECT 16.570 31.770 16.730 42.770 ;
      RECT 16.570 45.670 16.730 55.970 ;
      RECT 16.570 58.870 16.730 69.170 ;
      RECT 16.570 72.070 16.730 82.370 ;
      RECT 16.570 84.570 16.730 95.570 ;
      RECT 17.720 26.540 20.680 26.840 ;
      RECT 18.950 31.770 19.110 42.770 ;
      RECT 18.950 44.970 19.110 55.970 ;
      RECT 18.950 58.170 19.110 69.170 ;
      RECT 18.950 71.370 19.110 82.370 ;
      RECT 18.950 84.570 19.110 95.570 ;
      RECT 19.720 2.880 22.680 3.180 ;
      RECT 21.330 31.770 21.490 42.770 ;
      RECT 21.330 45.670 21.490 55.970 ;
      RECT 21.330 58.870 21.490 69.170 ;
      RECT 21.330 72.070 21.490 82.370 ;
      RECT 21.330 84.570 21.490 95.570 ;
      RECT 21.720 26.540 24.680 26.840 ;
      RECT 23.710 31.770 23.870 43.870 ;
      RECT 23.710 44.970 23.870 57.070 ;
      RECT 23.710 58.170 23.870 70.270 ;
      RECT 23.710 71.370 23.870 83.470 ;
      RECT 23.710 84.570 23.870 96.670 ;
      RECT 23.720 2.880 26.680 3.180 ;
      RECT 24.610 31.770 24.770 42.770 ;
      RECT 24.610 42.770 34.130 43.870 ;
      RECT 24.610 44.970 24.770 55.970 ;
      RECT 24.610 55.970 34.130 57.070 ;
      RECT 24.610 58.170 24.770 69.170 ;
      RECT 24.610 69.170 34.130 70.270 ;
      RECT 24.610 71.370 24.770 82.370 ;
      RECT 24.610 82.370 34.130 83.470 ;
      RECT 24.610 84.570 24.770 95.570 ;
      RECT 24.610 95.570 34.130 96.670 ;
      RECT 25.720 26.540 28.680 26.840 ;
      RECT 26.990 31.770 27.150 42.770 ;
      RECT 26.990 45.670 27.150 55.970 ;
      RECT 26.990 58.870 27.150 69.170 ;
      RECT 26.990 72.070 27.150 82.370 ;
      RECT 26.990 84.570 27.150 95.570 ;
      RECT 27.720 2.880 30.680 3.180 ;
      RECT 29.370 31.770 29.530 42.770 ;
      RECT 29.370 44.970 29.530 55.970 ;
      RECT 29.370 58.170 29.530 69.170 ;
      RECT 29.370 71.370 29.530 82.370 ;
      RECT 29.370 84.570 29.530 95.570 ;
      RECT 29.720 26.540 30.680 26.840 ;
      RECT 31.720 2.880 32.680 3.180 ;
      RECT 31.720 26.540 34.680 26.840 ;
      RECT 31.750 31.770 31.910 42.770 ;
      RECT 31.750 45.670 31.910 55.970 ;
      RECT 31.750 58.870 31.910 69.170 ;
      RECT 31.750 72.070 31.910 82.370 ;
      RECT 31.750 84.570 31.910 95.570 ;
      RECT 33.720 2.880 36.680 3.180 ;
      RECT 34.130 31.770 34.290 43.870 ;
      RECT 34.130 44.970 34.290 57.070 ;
      RECT 34.130 58.170 34.290 70.270 ;
      RECT 34.130 71.370 34.290 83.470 ;
      RECT 34.130 84.570 34.290 96.670 ;
      RECT 35.030 31.770 35.190 42.770 ;
      RECT 35.030 42.770 44.550 43.870 ;
      RECT 35.030 44.970 35.190 55.970 ;
      RECT 35.030 55.970 44.550 57.070 ;
      RECT 35.030 58.170 35.190 69.170 ;
      RECT 35.030 69.170 44.550 70.270 ;
      RECT 35.030 71.370 35.190 82.370 ;
      RECT 35.030 82.370 44.550 83.470 ;
      RECT 35.030 84.570 35.190 95.570 ;
      RECT 35.030 95.570 44.550 96.670 ;
      RECT 35.720 26.540 38.680 26.840 ;
      RECT 37.410 31.770 37.570 42.770 ;
      RECT 37.410 45.670 37.570 55.970 ;
      RECT 37.410 58.870 37.570 69.170 ;
      RECT 37.410 72.070 37.570 82.370 ;
      RECT 37.410 84.570 37.570 95.570 ;
      RECT 37.720 2.880 40.680 3.180 ;
      RECT 39.720 26.540 42.680 26.840 ;
      RECT 39.790 31.770 39.950 42.770 ;
      RECT 39.790 44.970 39.950 55.970 ;
      RECT 39.790 58.170 39.950 69.170 ;
      RECT 39.790 71.370 39.950 82.370 ;
      RECT 39.790 84.570 39.950 95.570 ;
      RECT 41.720 2.880 44.680 3.180 ;
      RECT 42.170 31.770 42.330 42.770 ;
      RECT 42.170 45.670 42.330 55.970 ;
      RECT 42.170 58.870 42.330 69.170 ;
      RECT 42.170 72.070 42.330 82.370 ;
      RECT 42.170 84.570 42.330 95.570 ;
      RECT 43.720 26.540 46.680 26.840 ;
      RECT 44.550 31.770 44.710 43.870 ;
      RECT 44.550 44.970 44.710 57.070 ;
      RECT 44.550 58.170 44.710 70.270 ;
      RECT 44.550 71.370 44.710 83.470 ;
      RECT 44.550 84.570 44.710 96.670 ;
      RECT 45.450 31.770 45.610 42.770 ;
      RECT 45.450 42.770 55.130 43.870 ;
      RECT 45.450 44.970 45.610 55.970 ;
      RECT 45.450 55.970 55.130 57.070 ;
      RECT 45.450 58.170 45.610 69.170 ;
      RECT 45.450 69.170 55.130 70.270 ;
      RECT 45.450 71.370 45.610 82.370 ;
      RECT 45.450 82.370 55.130 83.470 ;
      RECT 45.450 84.570 45.610 95.570 ;
      RECT 45.450 95.570 55.130 96.670 ;
      RECT 45.720 2.880 48.680 3.180 ;
      RECT 47.720 26.540 50.680 26.840 ;
      RECT 47.830 31.770 47.990 42.770 ;
      RECT 47.830 44.970 47.990 55.970 ;
      RECT 47.830 58.170 47.990 69.170 ;
      RECT 47.830 71.370 47.990 82.370 ;
      RECT 47.830 84.570 47.990 95.570 ;
      RECT 49.720 2.880 52.680 3.180 ;
      RECT 50.210 31.770 50.370 42.770 ;
      RECT 50.210 44.970 50.370 55.970 ;
      RECT 50.210 58.170 50.370 69.170 ;
      RECT 50.210 71.370 50.370 82.370 ;
      RECT 50.210 84.570 50.370 95.570 ;
      RECT 51.720 26.540 54.680 26.840 ;
      RECT 52.590 31.770 52.750 42.770 ;
      RECT 52.590 44.970 52.750 55.970 ;
      RECT 52.590 58.170 52.750 69.170 ;
      RECT 52.590 71.370 52.750 82.370 ;
      RECT 52.590 84.570 52.750 95.570 ;
      RECT 53.720 2.880 56.680 3.180 ;
      RECT 54.970 31.770 55.130 42.770 ;
      RECT 54.970 44.970 55.130 55.970 ;
      RECT 54.970 58.170 55.130 69.170 ;
      RECT 54.970 71.370 55.130 82.370 ;
      RECT 54.970 84.570 55.130 95.570 ;
      RECT 55.720 26.540 58.680 26.840 ;
      RECT 57.720 2.880 60.680 3.180 ;
      RECT 57.900 57.570 128.800 58.170 ;
      RECT 58.270 58.170 58.430 69.170 ;
      RECT 58.270 69.170 67.790 70.270 ;
      RECT 59.720 26.540 62.680 26.840 ;
      RECT 60.650 58.170 60.810 69.170 ;
      RECT 61.720 2.880 64.680 3.180 ;
      RECT 63.030 58.170 63.190 69.170 ;
      RECT 63.720 26.540 66.680 26.840 ;
      RECT 65.410 58.170 65.570 69.170 ;
      RECT 65.720 2.880 68.680 3.180 ;
      RECT 67.720 26.540 70.680 26.840 ;
      RECT 67.790 58.170 67.950 70.270 ;
      RECT 68.690 58.170 68.850 69.170 ;
      RECT 68.690 69.170 78.210 70.270 ;
      RECT 69.720 2.880 72.680 3.180 ;
      RECT 71.070 58.870 71.230 69.170 ;
      RECT 71.720 26.540 74.680 26.840 ;
      RECT 73.450 58.170 73.610 69.170 ;
      RECT 73.720 2.880 76.680 3.180 ;
      RECT 75.720 26.540 78.680 26.840 ;
      RECT 75.830 58.870 75.990 69.170 ;
      RECT 77.720 2.880 80.680 3.180 ;
      RECT 78.210 58.170 78.370 70.270 ;
      RECT 79.110 58.170 79.270 69.170 ;
      RECT 79.110 69.170 88.630 70.270 ;
      RECT 79.720 26.540 82.680 26.840 ;
      RECT 81.490 58.170 81.650 69.170 ;
      RECT 81.720 2.880 84.680 3.180 ;
      RECT 83.720 26.540 86.680 26.840 ;
      RECT 83.870 58.170 84.030 69.170 ;
      RECT 85.720 2.880 88.680 3.180 ;
      RECT 86.250 58.170 86.410 69.170 ;
      RECT 87.720 26.540 90.680 26.840 ;
      RECT 88.630 58.170 88.790 70.270 ;
      RECT 89.720 2.880 92.680 3.180 ;
      RECT 91.720 26.540 94.680 26.840 ;
      RECT 93.720 2.880 96.680 3.180 ;
      RECT 95.720 26.540 98.680 26.840 ;
      RECT 97.720 2.880 100.680 3.180 ;
      RECT 99.720 26.540 102.680 26.840 ;
      RECT 101.720 2.880 104.680 3.180 ;
      RECT 103.720 26.540 106.680 26.840 ;
      RECT 105.720 2.880 108.680 3.180 ;
      RECT 107.720 26.540 110.680 26.840 ;
      RECT 109.720 2.880 112.680 3.180 ;
      RECT 111.720 26.540 114.680 26.840 ;
      RECT 113.720 2.880 116.680 3.180 ;
      RECT 115.720 26.540 118.680 26.840 ;
      RECT 117.720 2.880 120.680 3.180 ;
      RECT 119.720 26.540 122.680 26.840 ;
      RECT 121.720 2.880 124.680 3.180 ;
      RECT 123.720 26.540 124.680 26.840 ;
      RECT 125.720 2.880 128.800 3.180 ;
      RECT 125.720 26.540 128.800 26.840 ;
      RECT 128.800 0.800 129.600 99.370 ;
    LAYER Metal2 ;
      RECT 6.000 1.000 6.400 3.230 ;
      RECT 14.120 56.020 56.200 56.320 ;
      RECT 14.120 69.220 56.200 69.520 ;
      RECT 14.120 82.420 56.600 82.720 ;
      RECT 29.225 69.520 29.675 70.195 ;
      RECT 30.000 26.490 30.400 28.090 ;
      RECT 30.400 27.690 56.600 28.090 ;
      RECT 32.000 1.000 32.400 3.230 ;
      RECT 56.200 28.090 56.600 82.420 ;
      RECT 68.620 69.220 90.260 69.520 ;
      RECT 89.860 26.490 124.400 26.890 ;
      RECT 89.860 26.890 90.260 69.220 ;
    LAYER Metal3 ;
      RECT 29.225 69.745 29.675 70.195 ;
      RECT 29.250 70.195 29.650 98.370 ;
  END
END bandgap_core

END LIBRARY
