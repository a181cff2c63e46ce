# bandgap_core.lef
# Written by seawall.lef from bandgap_core.gds. Do not edit.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bandgap_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bandgap_core 0 0 ;
  SIZE 181.600 BY 96.580 ;
  SYMMETRY X Y ;
  PIN VA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.700 95.580 23.100 96.580 ;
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
      RECT 0.000 0.800 0.800 28.980 ;
      RECT 0.000 28.980 0.800 42.180 ;
      RECT 0.000 42.180 0.800 55.380 ;
      RECT 0.000 55.380 0.800 68.580 ;
      RECT 0.000 68.580 0.800 81.780 ;
      RECT 0.000 81.780 0.800 95.780 ;
      RECT 0.000 95.780 180.800 96.580 ;
      RECT 0.800 2.880 4.680 3.180 ;
      RECT 0.800 23.750 4.680 24.050 ;
      RECT 0.800 28.380 42.400 28.980 ;
      RECT 0.800 41.580 42.400 42.180 ;
      RECT 0.800 54.780 42.400 55.380 ;
      RECT 0.800 67.980 42.400 68.580 ;
      RECT 0.800 81.180 42.400 81.780 ;
      RECT 3.670 39.980 8.930 41.080 ;
      RECT 3.670 53.180 8.930 54.280 ;
      RECT 3.670 66.380 8.930 67.480 ;
      RECT 3.670 79.580 8.930 80.680 ;
      RECT 3.670 92.780 8.930 93.880 ;
      RECT 3.770 28.980 3.930 39.980 ;
      RECT 3.770 42.180 3.930 53.180 ;
      RECT 3.770 55.380 3.930 66.380 ;
      RECT 3.770 68.580 3.930 79.580 ;
      RECT 3.770 81.780 3.930 92.780 ;
      RECT 4.000 0.000 181.600 0.800 ;
      RECT 4.750 28.980 4.910 39.980 ;
      RECT 4.750 42.180 4.910 53.180 ;
      RECT 4.750 55.380 4.910 66.380 ;
      RECT 4.750 68.580 4.910 79.580 ;
      RECT 4.750 81.780 4.910 92.780 ;
      RECT 5.720 2.880 6.680 3.180 ;
      RECT 5.720 23.750 8.680 24.050 ;
      RECT 5.730 28.980 5.890 39.980 ;
      RECT 5.730 42.180 5.890 53.180 ;
      RECT 5.730 55.380 5.890 66.380 ;
      RECT 5.730 68.580 5.890 79.580 ;
      RECT 5.730 81.780 5.890 92.780 ;
      RECT 6.710 28.980 6.870 39.980 ;
      RECT 6.710 42.180 6.870 53.180 ;
      RECT 6.710 55.380 6.870 66.380 ;
      RECT 6.710 68.580 6.870 79.580 ;
      RECT 6.710 81.780 6.870 92.780 ;
      RECT 7.690 28.980 7.850 39.980 ;
      RECT 7.690 42.180 7.850 53.180 ;
      RECT 7.690 55.380 7.850 66.380 ;
      RECT 7.690 68.580 7.850 79.580 ;
      RECT 7.690 81.780 7.850 92.780 ;
      RECT 7.720 2.880 10.680 3.180 ;
      RECT 8.670 28.980 8.830 39.980 ;
      RECT 8.670 42.180 8.830 53.180 ;
      RECT 8.670 55.380 8.830 66.380 ;
      RECT 8.670 68.580 8.830 79.580 ;
      RECT 8.670 81.780 8.830 92.780 ;
      RECT 9.720 23.750 12.680 24.050 ;
      RECT 11.470 39.980 16.730 41.080 ;
      RECT 11.470 53.180 16.730 54.280 ;
      RECT 11.470 66.380 16.730 67.480 ;
      RECT 11.470 79.580 16.730 80.680 ;
      RECT 11.470 92.780 16.730 93.880 ;
      RECT 11.570 28.980 11.730 39.980 ;
      RECT 11.570 42.180 11.730 53.180 ;
      RECT 11.570 55.380 11.730 66.380 ;
      RECT 11.570 68.580 11.730 79.580 ;
      RECT 11.570 81.780 11.730 92.780 ;
      RECT 11.720 2.880 14.680 3.180 ;
      RECT 12.550 28.980 12.710 39.980 ;
      RECT 12.550 42.880 12.710 53.180 ;
      RECT 12.550 56.080 12.710 66.380 ;
      RECT 12.550 69.280 12.710 79.580 ;
      RECT 12.550 81.780 12.710 92.780 ;
      RECT 13.530 28.980 13.690 39.980 ;
      RECT 13.530 42.180 13.690 53.180 ;
      RECT 13.530 55.380 13.690 66.380 ;
      RECT 13.530 68.580 13.690 79.580 ;
      RECT 13.530 81.780 13.690 92.780 ;
      RECT 13.720 23.750 16.680 24.050 ;
      RECT 14.510 28.980 14.670 39.980 ;
      RECT 14.510 42.880 14.670 53.180 ;
      RECT 14.510 56.080 14.670 66.380 ;
      RECT 14.510 69.280 14.670 79.580 ;
      RECT 14.510 81.780 14.670 92.780 ;
      RECT 15.490 28.980 15.650 39.980 ;
      RECT 15.490 42.180 15.650 53.180 ;
      RECT 15.490 55.380 15.650 66.380 ;
      RECT 15.490 68.580 15.650 79.580 ;
      RECT 15.490 81.780 15.650 92.780 ;
      RECT 15.720 2.880 18.680 3.180 ;
      RECT 16.470 28.980 16.630 39.980 ;
      RECT 16.470 42.880 16.630 53.180 ;
      RECT 16.470 56.080 16.630 66.380 ;
      RECT 16.470 69.280 16.630 79.580 ;
      RECT 16.470 81.780 16.630 92.780 ;
      RECT 17.720 23.750 20.680 24.050 ;
      RECT 19.270 39.980 24.530 41.080 ;
      RECT 19.270 53.180 24.530 54.280 ;
      RECT 19.270 66.380 26.530 67.480 ;
      RECT 19.270 79.580 24.530 80.680 ;
      RECT 19.270 92.780 24.530 93.880 ;
      RECT 19.370 28.980 19.530 39.980 ;
      RECT 19.370 42.180 19.530 53.180 ;
      RECT 19.370 55.380 19.530 66.380 ;
      RECT 19.370 68.580 19.530 79.580 ;
      RECT 19.370 81.780 19.530 92.780 ;
      RECT 19.720 2.880 22.680 3.180 ;
      RECT 20.350 28.980 20.510 39.980 ;
      RECT 20.350 42.880 20.510 53.180 ;
      RECT 20.350 69.280 20.510 79.580 ;
      RECT 20.350 81.780 20.510 92.780 ;
      RECT 20.750 56.080 20.910 66.380 ;
      RECT 21.330 28.980 21.490 39.980 ;
      RECT 21.330 42.180 21.490 53.180 ;
      RECT 21.330 68.580 21.490 79.580 ;
      RECT 21.330 81.780 21.490 92.780 ;
      RECT 21.720 23.750 24.680 24.050 ;
      RECT 22.130 55.380 22.290 66.380 ;
      RECT 22.310 28.980 22.470 39.980 ;
      RECT 22.310 42.880 22.470 53.180 ;
      RECT 22.310 69.280 22.470 79.580 ;
      RECT 22.310 81.780 22.470 92.780 ;
      RECT 23.290 28.980 23.450 39.980 ;
      RECT 23.290 42.180 23.450 53.180 ;
      RECT 23.290 68.580 23.450 79.580 ;
      RECT 23.290 81.780 23.450 92.780 ;
      RECT 23.510 56.080 23.670 66.380 ;
      RECT 23.720 2.880 26.680 3.180 ;
      RECT 24.270 28.980 24.430 39.980 ;
      RECT 24.270 42.880 24.430 53.180 ;
      RECT 24.270 69.280 24.430 79.580 ;
      RECT 24.270 81.780 24.430 92.780 ;
      RECT 24.890 55.380 25.050 66.380 ;
      RECT 25.720 23.750 28.680 24.050 ;
      RECT 26.270 56.080 26.430 66.380 ;
      RECT 27.070 39.980 32.330 41.080 ;
      RECT 27.070 53.180 32.330 54.280 ;
      RECT 27.070 66.380 32.330 67.480 ;
      RECT 27.070 79.580 32.330 80.680 ;
      RECT 27.070 92.780 32.330 93.880 ;
      RECT 27.170 28.980 27.330 39.980 ;
      RECT 27.170 42.180 27.330 53.180 ;
      RECT 27.170 55.380 27.330 66.380 ;
      RECT 27.170 68.580 27.330 79.580 ;
      RECT 27.170 81.780 27.330 92.780 ;
      RECT 27.720 2.880 30.680 3.180 ;
      RECT 28.150 28.980 28.310 39.980 ;
      RECT 28.150 42.880 28.310 53.180 ;
      RECT 28.150 56.080 28.310 66.380 ;
      RECT 28.150 69.280 28.310 79.580 ;
      RECT 28.150 81.780 28.310 92.780 ;
      RECT 29.130 28.980 29.290 39.980 ;
      RECT 29.130 42.180 29.290 53.180 ;
      RECT 29.130 55.380 29.290 66.380 ;
      RECT 29.130 68.580 29.290 79.580 ;
      RECT 29.130 81.780 29.290 92.780 ;
      RECT 29.720 23.750 30.680 24.050 ;
      RECT 30.110 28.980 30.270 39.980 ;
      RECT 30.110 42.880 30.270 53.180 ;
      RECT 30.110 56.080 30.270 66.380 ;
      RECT 30.110 69.280 30.270 79.580 ;
      RECT 30.110 81.780 30.270 92.780 ;
      RECT 31.090 28.980 31.250 39.980 ;
      RECT 31.090 42.180 31.250 53.180 ;
      RECT 31.090 55.380 31.250 66.380 ;
      RECT 31.090 68.580 31.250 79.580 ;
      RECT 31.090 81.780 31.250 92.780 ;
      RECT 31.720 2.880 32.680 3.180 ;
      RECT 31.720 23.750 34.680 24.050 ;
      RECT 32.070 28.980 32.230 39.980 ;
      RECT 32.070 42.880 32.230 53.180 ;
      RECT 32.070 56.080 32.230 66.380 ;
      RECT 32.070 69.280 32.230 79.580 ;
      RECT 32.070 81.780 32.230 92.780 ;
      RECT 33.720 2.880 36.680 3.180 ;
      RECT 34.870 39.980 40.130 41.080 ;
      RECT 34.870 53.180 40.130 54.280 ;
      RECT 34.870 66.380 40.130 67.480 ;
      RECT 34.870 79.580 40.130 80.680 ;
      RECT 34.870 92.780 40.130 93.880 ;
      RECT 34.970 28.980 35.130 39.980 ;
      RECT 34.970 42.180 35.130 53.180 ;
      RECT 34.970 55.380 35.130 66.380 ;
      RECT 34.970 68.580 35.130 79.580 ;
      RECT 34.970 81.780 35.130 92.780 ;
      RECT 35.720 23.750 38.680 24.050 ;
      RECT 35.950 28.980 36.110 39.980 ;
      RECT 35.950 42.180 36.110 53.180 ;
      RECT 35.950 55.380 36.110 66.380 ;
      RECT 35.950 68.580 36.110 79.580 ;
      RECT 35.950 81.780 36.110 92.780 ;
      RECT 36.930 28.980 37.090 39.980 ;
      RECT 36.930 42.180 37.090 53.180 ;
      RECT 36.930 55.380 37.090 66.380 ;
      RECT 36.930 68.580 37.090 79.580 ;
      RECT 36.930 81.780 37.090 92.780 ;
      RECT 37.720 2.880 40.680 3.180 ;
      RECT 37.910 28.980 38.070 39.980 ;
      RECT 37.910 42.180 38.070 53.180 ;
      RECT 37.910 55.380 38.070 66.380 ;
      RECT 37.910 68.580 38.070 79.580 ;
      RECT 37.910 81.780 38.070 92.780 ;
      RECT 38.890 28.980 39.050 39.980 ;
      RECT 38.890 42.180 39.050 53.180 ;
      RECT 38.890 55.380 39.050 66.380 ;
      RECT 38.890 68.580 39.050 79.580 ;
      RECT 38.890 81.780 39.050 92.780 ;
      RECT 39.720 23.750 42.680 24.050 ;
      RECT 39.870 28.980 40.030 39.980 ;
      RECT 39.870 42.180 40.030 53.180 ;
      RECT 39.870 55.380 40.030 66.380 ;
      RECT 39.870 68.580 40.030 79.580 ;
      RECT 39.870 81.780 40.030 92.780 ;
      RECT 41.720 2.880 44.680 3.180 ;
      RECT 43.720 23.750 46.680 24.050 ;
      RECT 44.800 54.780 180.800 55.380 ;
      RECT 45.070 66.380 76.370 67.480 ;
      RECT 45.170 55.380 45.330 66.380 ;
      RECT 45.720 2.880 48.680 3.180 ;
      RECT 47.550 55.380 47.710 66.380 ;
      RECT 47.720 23.750 50.680 24.050 ;
      RECT 49.720 2.880 52.680 3.180 ;
      RECT 49.930 55.380 50.090 66.380 ;
      RECT 51.720 23.750 54.680 24.050 ;
      RECT 52.310 55.380 52.470 66.380 ;
      RECT 53.720 2.880 56.680 3.180 ;
      RECT 54.690 55.380 54.850 66.380 ;
      RECT 55.720 23.750 58.680 24.050 ;
      RECT 57.070 55.380 57.230 66.380 ;
      RECT 57.720 2.880 60.680 3.180 ;
      RECT 59.450 55.380 59.610 66.380 ;
      RECT 59.720 23.750 62.680 24.050 ;
      RECT 61.720 2.880 64.680 3.180 ;
      RECT 61.830 55.380 61.990 66.380 ;
      RECT 63.720 23.750 66.680 24.050 ;
      RECT 64.210 55.380 64.370 66.380 ;
      RECT 65.720 2.880 68.680 3.180 ;
      RECT 66.590 55.380 66.750 66.380 ;
      RECT 67.720 23.750 70.680 24.050 ;
      RECT 68.970 55.380 69.130 66.380 ;
      RECT 69.720 2.880 72.680 3.180 ;
      RECT 71.350 55.380 71.510 66.380 ;
      RECT 71.720 23.750 74.680 24.050 ;
      RECT 73.720 2.880 76.680 3.180 ;
      RECT 73.730 55.380 73.890 66.380 ;
      RECT 75.720 23.750 78.680 24.050 ;
      RECT 76.110 55.380 76.270 66.380 ;
      RECT 76.910 66.380 108.210 67.480 ;
      RECT 77.010 55.380 77.170 66.380 ;
      RECT 77.720 2.880 80.680 3.180 ;
      RECT 79.390 56.080 79.550 66.380 ;
      RECT 79.720 23.750 82.680 24.050 ;
      RECT 81.720 2.880 84.680 3.180 ;
      RECT 81.770 55.380 81.930 66.380 ;
      RECT 83.720 23.750 86.680 24.050 ;
      RECT 84.150 56.080 84.310 66.380 ;
      RECT 85.720 2.880 88.680 3.180 ;
      RECT 86.530 55.380 86.690 66.380 ;
      RECT 87.720 23.750 90.680 24.050 ;
      RECT 88.910 56.080 89.070 66.380 ;
      RECT 89.720 2.880 92.680 3.180 ;
      RECT 91.290 55.380 91.450 66.380 ;
      RECT 91.720 23.750 94.680 24.050 ;
      RECT 93.670 56.080 93.830 66.380 ;
      RECT 93.720 2.880 96.680 3.180 ;
      RECT 95.720 23.750 98.680 24.050 ;
      RECT 96.050 55.380 96.210 66.380 ;
      RECT 97.720 2.880 100.680 3.180 ;
      RECT 98.430 56.080 98.590 66.380 ;
      RECT 99.720 23.750 102.680 24.050 ;
      RECT 100.810 55.380 100.970 66.380 ;
      RECT 101.720 2.880 104.680 3.180 ;
      RECT 103.190 56.080 103.350 66.380 ;
      RECT 103.720 23.750 106.680 24.050 ;
      RECT 105.570 55.380 105.730 66.380 ;
      RECT 105.720 2.880 108.680 3.180 ;
      RECT 107.720 23.750 110.680 24.050 ;
      RECT 107.950 56.080 108.110 66.380 ;
      RECT 108.750 66.380 140.050 67.480 ;
      RECT 108.850 55.380 109.010 66.380 ;
      RECT 109.720 2.880 112.680 3.180 ;
      RECT 111.230 55.380 111.390 66.380 ;
      RECT 111.720 23.750 114.680 24.050 ;
      RECT 113.610 55.380 113.770 66.380 ;
      RECT 113.720 2.880 116.680 3.180 ;
      RECT 115.720 23.750 118.680 24.050 ;
      RECT 115.990 55.380 116.150 66.380 ;
      RECT 117.720 2.880 120.680 3.180 ;
      RECT 118.370 55.380 118.530 66.380 ;
      RECT 119.720 23.750 122.680 24.050 ;
      RECT 120.750 55.380 120.910 66.380 ;
      RECT 121.720 2.880 124.680 3.180 ;
      RECT 123.130 55.380 123.290 66.380 ;
      RECT 123.720 23.750 126.680 24.050 ;
      RECT 125.510 55.380 125.670 66.380 ;
      RECT 125.720 2.880 128.680 3.180 ;
      RECT 127.720 23.750 130.680 24.050 ;
      RECT 127.890 55.380 128.050 66.380 ;
      RECT 129.720 2.880 132.680 3.180 ;
      RECT 130.270 55.380 130.430 66.380 ;
      RECT 131.720 23.750 134.680 24.050 ;
      RECT 132.650 55.380 132.810 66.380 ;
      RECT 133.720 2.880 136.680 3.180 ;
      RECT 135.030 55.380 135.190 66.380 ;
      RECT 135.720 23.750 138.680 24.050 ;
      RECT 137.410 55.380 137.570 66.380 ;
      RECT 137.720 2.880 140.680 3.180 ;
      RECT 139.720 23.750 142.680 24.050 ;
      RECT 139.790 55.380 139.950 66.380 ;
      RECT 141.720 2.880 144.680 3.180 ;
      RECT 143.720 23.750 146.680 24.050 ;
      RECT 145.720 2.880 148.680 3.180 ;
      RECT 147.720 23.750 150.680 24.050 ;
      RECT 149.720 2.880 152.680 3.180 ;
      RECT 151.720 23.750 154.680 24.050 ;
      RECT 153.720 2.880 156.680 3.180 ;
      RECT 155.720 23.750 158.680 24.050 ;
      RECT 157.720 2.880 160.680 3.180 ;
      RECT 159.720 23.750 162.680 24.050 ;
      RECT 161.720 2.880 164.680 3.180 ;
      RECT 163.720 23.750 166.680 24.050 ;
      RECT 165.720 2.880 168.680 3.180 ;
      RECT 167.720 23.750 170.680 24.050 ;
      RECT 169.720 2.880 172.680 3.180 ;
      RECT 171.720 23.750 174.680 24.050 ;
      RECT 173.720 2.880 176.680 3.180 ;
      RECT 175.720 23.750 176.680 24.050 ;
      RECT 177.720 2.880 180.800 3.180 ;
      RECT 177.720 23.750 180.800 24.050 ;
      RECT 180.800 0.800 181.600 96.580 ;
    LAYER Metal2 ;
      RECT 6.000 1.000 6.400 3.230 ;
      RECT 11.500 53.230 43.100 53.530 ;
      RECT 11.500 66.430 43.100 66.730 ;
      RECT 11.500 79.630 43.500 79.930 ;
      RECT 22.675 66.730 23.125 67.405 ;
      RECT 30.000 23.700 30.400 25.300 ;
      RECT 30.400 24.900 43.500 25.300 ;
      RECT 32.000 1.000 32.400 3.230 ;
      RECT 43.100 25.300 43.500 79.630 ;
      RECT 76.940 66.430 141.020 66.730 ;
      RECT 141.020 23.700 176.400 24.100 ;
      RECT 141.020 24.100 141.420 96.580 ;
    LAYER Metal3 ;
      RECT 22.675 66.955 23.125 67.405 ;
      RECT 22.700 67.405 23.100 95.580 ;
  END
END bandgap_core

END LIBRARY
