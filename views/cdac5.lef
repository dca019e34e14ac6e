VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cdac5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cdac5 0 0 ;
  SIZE 40.390 BY 35.810 ;
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.835 0.000 4.135 0.400 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.445 0.000 8.745 0.400 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 13.055 0.000 13.355 0.400 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.665 0.000 17.965 0.400 ;
    END
  END B3
  PIN SHIELD
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 13.805 35.410 15.510 35.810 ;
    END
  END SHIELD
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.005 35.410 13.405 35.810 ;
    END
  END TOP
  OBS
    LAYER met1 ;
      RECT 0.000 2.960 40.240 3.300 ;
      RECT 0.000 2.260 40.240 2.600 ;
      RECT 0.000 1.560 40.240 1.900 ;
      RECT 0.000 0.860 40.240 1.200 ;
    LAYER met2 ;
      RECT 5.890 2.265 6.190 14.605 ;
      RECT 6.390 0.865 6.690 19.565 ;
      RECT 10.500 1.565 10.800 19.565 ;
      RECT 11.000 0.865 11.300 24.525 ;
      RECT 33.550 2.965 33.850 14.605 ;
      RECT 34.050 4.315 34.350 9.645 ;
      RECT 3.835 0.400 4.135 3.295 ;
      RECT 8.445 0.400 8.745 2.595 ;
      RECT 13.055 0.400 13.355 1.895 ;
      RECT 17.665 0.400 17.965 1.195 ;
    LAYER met3 ;
      RECT 0.000 4.300 3.360 8.010 ;
      RECT 4.610 4.300 7.970 8.010 ;
      RECT 9.220 4.300 12.580 8.010 ;
      RECT 13.830 4.300 17.190 8.010 ;
      RECT 18.440 4.300 21.800 8.010 ;
      RECT 23.050 4.300 26.410 8.010 ;
      RECT 27.660 4.300 31.020 8.010 ;
      RECT 32.270 4.300 35.630 8.010 ;
      RECT 36.880 4.300 40.240 8.010 ;
      RECT 0.000 9.260 3.360 12.970 ;
      RECT 4.610 9.260 7.970 12.970 ;
      RECT 9.220 9.260 12.580 12.970 ;
      RECT 13.830 9.260 17.190 12.970 ;
      RECT 18.440 9.260 21.800 12.970 ;
      RECT 23.050 9.260 26.410 12.970 ;
      RECT 27.660 9.260 31.020 12.970 ;
      RECT 32.270 9.260 35.630 12.970 ;
      RECT 36.880 9.260 40.240 12.970 ;
      RECT 0.000 14.220 3.360 17.930 ;
      RECT 4.610 14.220 7.970 17.930 ;
      RECT 9.220 14.220 12.580 17.930 ;
      RECT 13.830 14.220 17.190 17.930 ;
      RECT 18.440 14.220 21.800 17.930 ;
      RECT 23.050 14.220 26.410 17.930 ;
      RECT 27.660 14.220 31.020 17.930 ;
      RECT 32.270 14.220 35.630 17.930 ;
      RECT 36.880 14.220 40.240 17.930 ;
      RECT 0.000 19.180 3.360 22.890 ;
      RECT 4.610 19.180 7.970 22.890 ;
      RECT 9.220 19.180 12.580 22.890 ;
      RECT 13.830 19.180 17.190 22.890 ;
      RECT 18.440 19.180 21.800 22.890 ;
      RECT 23.050 19.180 26.410 22.890 ;
      RECT 27.660 19.180 31.020 22.890 ;
      RECT 32.270 19.180 35.630 22.890 ;
      RECT 36.880 19.180 40.240 22.890 ;
      RECT 0.000 24.140 3.360 27.850 ;
      RECT 4.610 24.140 7.970 27.850 ;
      RECT 9.220 24.140 12.580 27.850 ;
      RECT 13.830 24.140 17.190 27.850 ;
      RECT 18.440 24.140 21.800 27.850 ;
      RECT 23.050 24.140 26.410 27.850 ;
      RECT 27.660 24.140 31.020 27.850 ;
      RECT 32.270 24.140 35.630 27.850 ;
      RECT 36.880 24.140 40.240 27.850 ;
      RECT 0.000 29.100 3.360 32.810 ;
      RECT 4.610 29.100 7.970 32.810 ;
      RECT 9.220 29.100 12.580 32.810 ;
      RECT 13.830 29.100 17.190 32.810 ;
      RECT 18.440 29.100 21.800 32.810 ;
      RECT 23.050 29.100 26.410 32.810 ;
      RECT 27.660 29.100 31.020 32.810 ;
      RECT 32.270 29.100 35.630 32.810 ;
      RECT 36.880 29.100 40.240 32.810 ;
      RECT 12.205 34.020 14.205 35.610 ;
    LAYER met4 ;
      RECT 1.280 5.930 2.080 6.730 ;
      RECT 1.230 4.335 2.130 4.665 ;
      RECT 1.480 4.500 1.880 6.330 ;
      RECT 5.890 5.930 6.690 6.730 ;
      RECT 5.840 4.335 6.740 4.665 ;
      RECT 6.090 4.500 6.490 6.330 ;
      RECT 10.500 5.930 11.300 6.730 ;
      RECT 10.450 4.335 11.350 4.665 ;
      RECT 10.700 4.500 11.100 6.330 ;
      RECT 15.110 5.930 15.910 6.730 ;
      RECT 15.060 4.335 15.960 4.665 ;
      RECT 15.310 4.500 15.710 6.330 ;
      RECT 19.720 5.930 20.520 6.730 ;
      RECT 19.670 4.335 20.570 4.665 ;
      RECT 19.920 4.500 20.320 6.330 ;
      RECT 24.330 5.930 25.130 6.730 ;
      RECT 24.280 4.335 25.180 4.665 ;
      RECT 24.530 4.500 24.930 6.330 ;
      RECT 28.940 5.930 29.740 6.730 ;
      RECT 28.890 4.335 29.790 4.665 ;
      RECT 29.140 4.500 29.540 6.330 ;
      RECT 33.550 5.930 34.350 6.730 ;
      RECT 33.500 4.335 34.400 4.665 ;
      RECT 33.750 4.500 34.150 6.330 ;
      RECT 38.160 5.930 38.960 6.730 ;
      RECT 38.110 4.335 39.010 4.665 ;
      RECT 38.360 4.500 38.760 6.330 ;
      RECT 1.280 10.890 2.080 11.690 ;
      RECT 1.230 9.295 2.130 9.625 ;
      RECT 1.480 9.460 1.880 11.290 ;
      RECT 5.890 10.890 6.690 11.690 ;
      RECT 10.500 10.890 11.300 11.690 ;
      RECT 15.110 10.890 15.910 11.690 ;
      RECT 15.060 9.295 15.960 9.625 ;
      RECT 19.720 10.890 20.520 11.690 ;
      RECT 19.670 9.295 20.570 9.625 ;
      RECT 19.920 9.460 20.320 11.290 ;
      RECT 24.330 10.890 25.130 11.690 ;
      RECT 24.280 9.295 25.180 9.625 ;
      RECT 24.530 9.460 24.930 11.290 ;
      RECT 28.940 10.890 29.740 11.690 ;
      RECT 28.890 9.295 29.790 9.625 ;
      RECT 29.140 9.460 29.540 11.290 ;
      RECT 33.550 10.890 34.350 11.690 ;
      RECT 38.160 10.890 38.960 11.690 ;
      RECT 38.110 9.295 39.010 9.625 ;
      RECT 38.360 9.460 38.760 11.290 ;
      RECT 1.280 15.850 2.080 16.650 ;
      RECT 1.230 14.255 2.130 14.585 ;
      RECT 1.480 14.420 1.880 16.250 ;
      RECT 5.890 15.850 6.690 16.650 ;
      RECT 10.500 15.850 11.300 16.650 ;
      RECT 15.110 15.850 15.910 16.650 ;
      RECT 15.060 14.255 15.960 14.585 ;
      RECT 19.720 15.850 20.520 16.650 ;
      RECT 19.670 14.255 20.570 14.585 ;
      RECT 19.920 14.420 20.320 16.250 ;
      RECT 24.330 15.850 25.130 16.650 ;
      RECT 24.280 14.255 25.180 14.585 ;
      RECT 24.530 14.420 24.930 16.250 ;
      RECT 28.940 15.850 29.740 16.650 ;
      RECT 28.890 14.255 29.790 14.585 ;
      RECT 29.140 14.420 29.540 16.250 ;
      RECT 33.550 15.850 34.350 16.650 ;
      RECT 38.160 15.850 38.960 16.650 ;
      RECT 38.110 14.255 39.010 14.585 ;
      RECT 38.360 14.420 38.760 16.250 ;
      RECT 1.280 20.810 2.080 21.610 ;
      RECT 1.230 19.215 2.130 19.545 ;
      RECT 1.480 19.380 1.880 21.210 ;
      RECT 5.890 20.810 6.690 21.610 ;
      RECT 10.500 20.810 11.300 21.610 ;
      RECT 15.110 20.810 15.910 21.610 ;
      RECT 15.060 19.215 15.960 19.545 ;
      RECT 19.720 20.810 20.520 21.610 ;
      RECT 19.670 19.215 20.570 19.545 ;
      RECT 24.330 20.810 25.130 21.610 ;
      RECT 24.280 19.215 25.180 19.545 ;
      RECT 28.940 20.810 29.740 21.610 ;
      RECT 28.890 19.215 29.790 19.545 ;
      RECT 33.550 20.810 34.350 21.610 ;
      RECT 33.500 19.215 34.400 19.545 ;
      RECT 33.750 19.380 34.150 21.210 ;
      RECT 38.160 20.810 38.960 21.610 ;
      RECT 38.110 19.215 39.010 19.545 ;
      RECT 38.360 19.380 38.760 21.210 ;
      RECT 1.280 25.770 2.080 26.570 ;
      RECT 1.230 24.175 2.130 24.505 ;
      RECT 1.480 24.340 1.880 26.170 ;
      RECT 5.890 25.770 6.690 26.570 ;
      RECT 5.840 24.175 6.740 24.505 ;
      RECT 6.090 24.340 6.490 26.170 ;
      RECT 10.500 25.770 11.300 26.570 ;
      RECT 15.110 25.770 15.910 26.570 ;
      RECT 15.060 24.175 15.960 24.505 ;
      RECT 15.310 24.340 15.710 26.170 ;
      RECT 19.720 25.770 20.520 26.570 ;
      RECT 19.670 24.175 20.570 24.505 ;
      RECT 19.920 24.340 20.320 26.170 ;
      RECT 24.330 25.770 25.130 26.570 ;
      RECT 24.280 24.175 25.180 24.505 ;
      RECT 24.530 24.340 24.930 26.170 ;
      RECT 28.940 25.770 29.740 26.570 ;
      RECT 28.890 24.175 29.790 24.505 ;
      RECT 29.140 24.340 29.540 26.170 ;
      RECT 33.550 25.770 34.350 26.570 ;
      RECT 33.500 24.175 34.400 24.505 ;
      RECT 33.750 24.340 34.150 26.170 ;
      RECT 38.160 25.770 38.960 26.570 ;
      RECT 38.110 24.175 39.010 24.505 ;
      RECT 38.360 24.340 38.760 26.170 ;
      RECT 1.280 30.730 2.080 31.530 ;
      RECT 1.230 29.135 2.130 29.465 ;
      RECT 1.480 29.300 1.880 31.130 ;
      RECT 5.890 30.730 6.690 31.530 ;
      RECT 5.840 29.135 6.740 29.465 ;
      RECT 6.090 29.300 6.490 31.130 ;
      RECT 10.500 30.730 11.300 31.530 ;
      RECT 10.450 29.135 11.350 29.465 ;
      RECT 10.700 29.300 11.100 31.130 ;
      RECT 15.110 30.730 15.910 31.530 ;
      RECT 15.060 29.135 15.960 29.465 ;
      RECT 15.310 29.300 15.710 31.130 ;
      RECT 19.720 30.730 20.520 31.530 ;
      RECT 19.670 29.135 20.570 29.465 ;
      RECT 19.920 29.300 20.320 31.130 ;
      RECT 24.330 30.730 25.130 31.530 ;
      RECT 24.280 29.135 25.180 29.465 ;
      RECT 24.530 29.300 24.930 31.130 ;
      RECT 28.940 30.730 29.740 31.530 ;
      RECT 28.890 29.135 29.790 29.465 ;
      RECT 29.140 29.300 29.540 31.130 ;
      RECT 33.550 30.730 34.350 31.530 ;
      RECT 33.500 29.135 34.400 29.465 ;
      RECT 33.750 29.300 34.150 31.130 ;
      RECT 38.160 30.730 38.960 31.530 ;
      RECT 38.110 29.135 39.010 29.465 ;
      RECT 38.360 29.300 38.760 31.130 ;
      RECT 13.005 9.295 13.405 35.410 ;
      RECT 31.445 11.090 31.845 26.370 ;
      RECT 4.610 11.090 13.205 11.490 ;
      RECT 31.645 11.090 35.630 11.490 ;
      RECT 13.205 9.295 15.510 9.625 ;
      RECT 15.510 11.090 31.645 11.490 ;
      RECT 4.610 16.050 13.205 16.450 ;
      RECT 31.645 16.050 35.630 16.450 ;
      RECT 13.205 14.255 15.510 14.585 ;
      RECT 15.510 16.050 31.645 16.450 ;
      RECT 4.610 21.010 13.205 21.410 ;
      RECT 31.645 21.010 35.630 21.410 ;
      RECT 13.205 19.215 15.510 19.545 ;
      RECT 15.510 21.010 18.015 21.410 ;
      RECT 17.615 19.215 18.015 21.410 ;
      RECT 17.615 19.215 20.120 19.545 ;
      RECT 20.120 21.010 22.625 21.410 ;
      RECT 22.225 19.215 22.625 21.410 ;
      RECT 22.225 19.215 24.730 19.545 ;
      RECT 24.730 21.010 27.235 21.410 ;
      RECT 26.835 19.215 27.235 21.410 ;
      RECT 26.835 19.215 29.340 19.545 ;
      RECT 29.340 21.010 31.645 21.410 ;
      RECT 4.610 25.970 13.205 26.370 ;
      RECT 31.645 25.970 35.630 26.370 ;
      RECT 15.510 25.970 31.645 26.370 ;
      RECT 1.080 5.730 39.160 6.930 ;
      RECT 1.080 6.330 2.280 31.130 ;
      RECT 37.960 6.330 39.160 31.130 ;
      RECT 1.080 30.530 12.405 31.730 ;
      RECT 14.005 30.530 39.160 31.730 ;
      RECT 10.900 30.930 12.605 35.810 ;
      RECT 13.805 30.930 15.510 35.410 ;
    LAYER met5 ;
      RECT 0.000 4.300 14.005 35.810 ;
  END
END cdac5

END LIBRARY
