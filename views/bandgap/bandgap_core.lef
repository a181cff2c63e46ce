# bandgap_core.lef
# Written by seawall.lef from bandgap_core.gds. Do not edit.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bandgap_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bandgap_core 0 0 ;
  SIZE 129.600 BY 99.420 ;
  SYMMETRY X Y ;
  PIN VA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.250 98.420 29.650 99.420 ;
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
      RECT 0.000 0.800 0.800 31.820 ;
      RECT 0.000 31.820 0.800 45.020 ;
      RECT 0.000 45.020 0.800 58.220 ;
      RECT 0.000 58.220 0.800 71.420 ;
      RECT 0.000 71.420 0.800 84.620 ;
      RECT 0.000 84.620 0.800 98.620 ;
      RECT 0.000 98.620 128.800 99.420 ;
      RECT 0.800 2.880 4.680 3.180 ;
      RECT 0.800 26.590 4.680 26.890 ;
      RECT 0.800 31.220 55.500 31.820 ;
      RECT 0.800 44.420 55.500 45.020 ;
      RECT 0.800 57.620 55.500 58.220 ;
      RECT 0.800 70.820 55.500 71.420 ;
      RECT 0.800 84.020 55.500 84.620 ;
      RECT 3.770 31.820 3.930 42.820 ;
      RECT 3.770 42.820 13.290 43.920 ;
      RECT 3.770 45.020 3.930 56.020 ;
      RECT 3.770 56.020 13.290 57.120 ;
      RECT 3.770 58.220 3.930 69.220 ;
      RECT 3.770 69.220 13.290 70.320 ;
      RECT 3.770 71.420 3.930 82.420 ;
      RECT 3.770 82.420 13.290 83.520 ;
      RECT 3.770 84.620 3.930 95.620 ;
      RECT 3.770 95.620 13.290 96.720 ;
      RECT 4.000 0.000 129.600 0.800 ;
      RECT 5.720 2.880 6.680 3.180 ;
      RECT 5.720 26.590 8.680 26.890 ;
      RECT 6.150 31.820 6.310 42.820 ;
      RECT 6.150 45.020 6.310 56.020 ;
      RECT 6.150 58.220 6.310 69.220 ;
      RECT 6.150 71.420 6.310 82.420 ;
      RECT 6.150 84.620 6.310 95.620 ;
      RECT 7.720 2.880 10.680 3.180 ;
      RECT 8.530 31.820 8.690 42.820 ;
      RECT 8.530 45.020 8.690 56.020 ;
      RECT 8.530 58.220 8.690 69.220 ;
      RECT 8.530 71.420 8.690 82.420 ;
      RECT 8.530 84.620 8.690 95.620 ;
      RECT 9.720 26.590 12.680 26.890 ;
      RECT 10.910 31.820 11.070 42.820 ;
      RECT 10.910 45.020 11.070 56.020 ;
      RECT 10.910 58.220 11.070 69.220 ;
      RECT 10.910 71.420 11.070 82.420 ;
      RECT 10.910 84.620 11.070 95.620 ;
      RECT 11.720 2.880 14.680 3.180 ;
      RECT 13.290 31.820 13.450 43.920 ;
      RECT 13.290 45.020 13.450 57.120 ;
      RECT 13.290 58.220 13.450 70.320 ;
      RECT 13.290 71.420 13.450 83.520 ;
      RECT 13.290 84.620 13.450 96.720 ;
      RECT 13.720 26.590 16.680 26.890 ;
      RECT 14.190 31.820 14.350 42.820 ;
      RECT 14.190 42.820 23.710 43.920 ;
      RECT 14.190 45.020 14.350 56.020 ;
      RECT 14.190 56.020 23.710 57.120 ;
      RECT 14.190 58.220 14.350 69.220 ;
      RECT 14.190 69.220 23.710 70.320 ;
      RECT 14.190 71.420 14.350 82.420 ;
      RECT 14.190 82.420 23.710 83.520 ;
      RECT 14.190 84.620 14.350 95.620 ;
      RECT 14.190 95.620 23.710 96.720 ;
      RECT 15.720 2.880 18.680 3.180 ;
      RECT 16.570 31.820 16.730 42.820 ;
      RECT 16.570 45.720 16.730 56.020 ;
      RECT 16.570 58.920 16.730 69.220 ;
      RECT 16.570 72.120 16.730 82.420 ;
      RECT 16.570 84.620 16.730 95.620 ;
      RECT 17.720 26.590 20.680 26.890 ;
      RECT 18.950 31.820 19.110 42.820 ;
      RECT 18.950 45.020 19.110 56.020 ;
      RECT 18.950 58.220 19.110 69.220 ;
      RECT 18.950 71.420 19.110 82.420 ;
      RECT 18.950 84.620 19.110 95.620 ;
      RECT 19.720 2.880 22.680 3.180 ;
      RECT 21.330 31.820 21.490 42.820 ;
      RECT 21.330 45.720 21.490 56.020 ;
      RECT 21.330 58.920 21.490 69.220 ;
      RECT 21.330 72.120 21.490 82.420 ;
      RECT 21.330 84.620 21.490 95.620 ;
      RECT 21.720 26.590 24.680 26.890 ;
      RECT 23.710 31.820 23.870 43.920 ;
      RECT 23.710 45.020 23.870 57.120 ;
      RECT 23.710 58.220 23.870 70.320 ;
      RECT 23.710 71.420 23.870 83.520 ;
      RECT 23.710 84.620 23.870 96.720 ;
      RECT 23.720 2.880 26.680 3.180 ;
      RECT 24.610 31.820 24.770 42.820 ;
      RECT 24.610 42.820 34.130 43.920 ;
      RECT 24.610 45.020 24.770 56.020 ;
      RECT 24.610 56.020 34.130 57.120 ;
      RECT 24.610 58.220 24.770 69.220 ;
      RECT 24.610 69.220 34.130 70.320 ;
      RECT 24.610 71.420 24.770 82.420 ;
      RECT 24.610 82.420 34.130 83.520 ;
      RECT 24.610 84.620 24.770 95.620 ;
      RECT 24.610 95.620 34.130 96.720 ;
      RECT 25.720 26.590 28.680 26.890 ;
      RECT 26.990 31.820 27.150 42.820 ;
      RECT 26.990 45.720 27.150 56.020 ;
      RECT 26.990 58.920 27.150 69.220 ;
      RECT 26.990 72.120 27.150 82.420 ;
      RECT 26.990 84.620 27.150 95.620 ;
      RECT 27.720 2.880 30.680 3.180 ;
      RECT 29.370 31.820 29.530 42.820 ;
      RECT 29.370 45.020 29.530 56.020 ;
      RECT 29.370 58.220 29.530 69.220 ;
      RECT 29.370 71.420 29.530 82.420 ;
      RECT 29.370 84.620 29.530 95.620 ;
      RECT 29.720 26.590 30.680 26.890 ;
      RECT 31.720 2.880 32.680 3.180 ;
      RECT 31.720 26.590 34.680 26.890 ;
      RECT 31.750 31.820 31.910 42.820 ;
      RECT 31.750 45.720 31.910 56.020 ;
      RECT 31.750 58.920 31.910 69.220 ;
      RECT 31.750 72.120 31.910 82.420 ;
      RECT 31.750 84.620 31.910 95.620 ;
      RECT 33.720 2.880 36.680 3.180 ;
      RECT 34.130 31.820 34.290 43.920 ;
      RECT 34.130 45.020 34.290 57.120 ;
      RECT 34.130 58.220 34.290 70.320 ;
      RECT 34.130 71.420 34.290 83.520 ;
      RECT 34.130 84.620 34.290 96.720 ;
      RECT 35.030 31.820 35.190 42.820 ;
      RECT 35.030 42.820 44.550 43.920 ;
      RECT 35.030 45.020 35.190 56.020 ;
      RECT 35.030 56.020 44.550 57.120 ;
      RECT 35.030 58.220 35.190 69.220 ;
      RECT 35.030 69.220 44.550 70.320 ;
      RECT 35.030 71.420 35.190 82.420 ;
      RECT 35.030 82.420 44.550 83.520 ;
      RECT 35.030 84.620 35.190 95.620 ;
      RECT 35.030 95.620 44.550 96.720 ;
      RECT 35.720 26.590 38.680 26.890 ;
      RECT 37.410 31.820 37.570 42.820 ;
      RECT 37.410 45.720 37.570 56.020 ;
      RECT 37.410 58.920 37.570 69.220 ;
      RECT 37.410 72.120 37.570 82.420 ;
      RECT 37.410 84.620 37.570 95.620 ;
      RECT 37.720 2.880 40.680 3.180 ;
      RECT 39.720 26.590 42.680 26.890 ;
      RECT 39.790 31.820 39.950 42.820 ;
      RECT 39.790 45.020 39.950 56.020 ;
      RECT 39.790 58.220 39.950 69.220 ;
      RECT 39.790 71.420 39.950 82.420 ;
      RECT 39.790 84.620 39.950 95.620 ;
      RECT 41.720 2.880 44.680 3.180 ;
      RECT 42.170 31.820 42.330 42.820 ;
      RECT 42.170 45.720 42.330 56.020 ;
      RECT 42.170 58.920 42.330 69.220 ;
      RECT 42.170 72.120 42.330 82.420 ;
      RECT 42.170 84.620 42.330 95.620 ;
      RECT 43.720 26.590 46.680 26.890 ;
      RECT 44.550 31.820 44.710 43.920 ;
      RECT 44.550 45.020 44.710 57.120 ;
      RECT 44.550 58.220 44.710 70.320 ;
      RECT 44.550 71.420 44.710 83.520 ;
      RECT 44.550 84.620 44.710 96.720 ;
      RECT 45.450 31.820 45.610 42.820 ;
      RECT 45.450 42.820 55.130 43.920 ;
      RECT 45.450 45.020 45.610 56.020 ;
      RECT 45.450 56.020 55.130 57.120 ;
      RECT 45.450 58.220 45.610 69.220 ;
      RECT 45.450 69.220 55.130 70.320 ;
      RECT 45.450 71.420 45.610 82.420 ;
      RECT 45.450 82.420 55.130 83.520 ;
      RECT 45.450 84.620 45.610 95.620 ;
      RECT 45.450 95.620 55.130 96.720 ;
      RECT 45.720 2.880 48.680 3.180 ;
      RECT 47.720 26.590 50.680 26.890 ;
      RECT 47.830 31.820 47.990 42.820 ;
      RECT 47.830 45.020 47.990 56.020 ;
      RECT 47.830 58.220 47.990 69.220 ;
      RECT 47.830 71.420 47.990 82.420 ;
      RECT 47.830 84.620 47.990 95.620 ;
      RECT 49.720 2.880 52.680 3.180 ;
      RECT 50.210 31.820 50.370 42.820 ;
      RECT 50.210 45.020 50.370 56.020 ;
      RECT 50.210 58.220 50.370 69.220 ;
      RECT 50.210 71.420 50.370 82.420 ;
      RECT 50.210 84.620 50.370 95.620 ;
      RECT 51.720 26.590 54.680 26.890 ;
      RECT 52.590 31.820 52.750 42.820 ;
      RECT 52.590 45.020 52.750 56.020 ;
      RECT 52.590 58.220 52.750 69.220 ;
      RECT 52.590 71.420 52.750 82.420 ;
      RECT 52.590 84.620 52.750 95.620 ;
      RECT 53.720 2.880 56.680 3.180 ;
      RECT 54.970 31.820 55.130 42.820 ;
      RECT 54.970 45.020 55.130 56.020 ;
      RECT 54.970 58.220 55.130 69.220 ;
      RECT 54.970 71.420 55.130 82.420 ;
      RECT 54.970 84.620 55.130 95.620 ;
      RECT 55.720 26.590 58.680 26.890 ;
      RECT 57.720 2.880 60.680 3.180 ;
      RECT 57.900 57.620 128.800 58.220 ;
      RECT 58.270 58.220 58.430 69.220 ;
      RECT 58.270 69.220 67.790 70.320 ;
      RECT 59.720 26.590 62.680 26.890 ;
      RECT 60.650 58.220 60.810 69.220 ;
      RECT 61.720 2.880 64.680 3.180 ;
      RECT 63.030 58.220 63.190 69.220 ;
      RECT 63.720 26.590 66.680 26.890 ;
      RECT 65.410 58.220 65.570 69.220 ;
      RECT 65.720 2.880 68.680 3.180 ;
      RECT 67.720 26.590 70.680 26.890 ;
      RECT 67.790 58.220 67.950 70.320 ;
      RECT 68.690 58.220 68.850 69.220 ;
      RECT 68.690 69.220 78.210 70.320 ;
      RECT 69.720 2.880 72.680 3.180 ;
      RECT 71.070 58.920 71.230 69.220 ;
      RECT 71.720 26.590 74.680 26.890 ;
      RECT 73.450 58.220 73.610 69.220 ;
      RECT 73.720 2.880 76.680 3.180 ;
      RECT 75.720 26.590 78.680 26.890 ;
      RECT 75.830 58.920 75.990 69.220 ;
      RECT 77.720 2.880 80.680 3.180 ;
      RECT 78.210 58.220 78.370 70.320 ;
      RECT 79.110 58.220 79.270 69.220 ;
      RECT 79.110 69.220 88.630 70.320 ;
      RECT 79.720 26.590 82.680 26.890 ;
      RECT 81.490 58.220 81.650 69.220 ;
      RECT 81.720 2.880 84.680 3.180 ;
      RECT 83.720 26.590 86.680 26.890 ;
      RECT 83.870 58.220 84.030 69.220 ;
      RECT 85.720 2.880 88.680 3.180 ;
      RECT 86.250 58.220 86.410 69.220 ;
      RECT 87.720 26.590 90.680 26.890 ;
      RECT 88.630 58.220 88.790 70.320 ;
      RECT 89.720 2.880 92.680 3.180 ;
      RECT 91.720 26.590 94.680 26.890 ;
      RECT 93.720 2.880 96.680 3.180 ;
      RECT 95.720 26.590 98.680 26.890 ;
      RECT 97.720 2.880 100.680 3.180 ;
      RECT 99.720 26.590 102.680 26.890 ;
      RECT 101.720 2.880 104.680 3.180 ;
      RECT 103.720 26.590 106.680 26.890 ;
      RECT 105.720 2.880 108.680 3.180 ;
      RECT 107.720 26.590 110.680 26.890 ;
      RECT 109.720 2.880 112.680 3.180 ;
      RECT 111.720 26.590 114.680 26.890 ;
      RECT 113.720 2.880 116.680 3.180 ;
      RECT 115.720 26.590 118.680 26.890 ;
      RECT 117.720 2.880 120.680 3.180 ;
      RECT 119.720 26.590 122.680 26.890 ;
      RECT 121.720 2.880 124.680 3.180 ;
      RECT 123.720 26.590 124.680 26.890 ;
      RECT 125.720 2.880 128.800 3.180 ;
      RECT 125.720 26.590 128.800 26.890 ;
      RECT 128.800 0.800 129.600 99.420 ;
    LAYER Metal2 ;
      RECT 6.000 1.000 6.400 3.230 ;
      RECT 14.120 56.070 56.200 56.370 ;
      RECT 14.120 69.270 56.200 69.570 ;
      RECT 14.120 82.470 56.600 82.770 ;
      RECT 29.225 69.570 29.675 70.245 ;
      RECT 30.000 26.540 30.400 28.140 ;
      RECT 30.400 27.740 56.600 28.140 ;
      RECT 32.000 1.000 32.400 3.230 ;
      RECT 56.200 28.140 56.600 82.470 ;
      RECT 68.620 69.270 90.260 69.570 ;
      RECT 89.860 26.540 124.400 26.940 ;
      RECT 89.860 26.940 90.260 69.270 ;
    LAYER Metal3 ;
      RECT 29.225 69.795 29.675 70.245 ;
      RECT 29.250 70.245 29.650 98.420 ;
  END
END bandgap_core

END LIBRARY
