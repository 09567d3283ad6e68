VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bovra_termination
    CLASS PAD ;
    ORIGIN 0.000 0.000 ;
    FOREIGN bovra_termination 0.000 0.000 ;
    SIZE 30.000 BY 180.000 ;
    SYMMETRY X Y R90 ;
    SITE sg13g2_ioSite ;
  PIN esd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 134.500 30.000 139.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 141.500 30.000 146.500 ;
    END
  END esd
  PIN inn
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 172.500 30.000 174.500 ;
    END
  END inn
  PIN inp
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 168.500 30.000 170.500 ;
    END
  END inp
  PIN iovdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 30.000 91.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 93.500 30.000 119.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 66.000 30.000 91.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 93.500 30.000 119.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 66.000 30.000 91.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 93.500 30.000 119.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 66.000 30.000 91.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 93.500 30.000 119.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 67.500 30.000 90.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 95.000 30.000 117.500 ;
    END
  END iovdd
  PIN iovss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 7.000 30.000 32.500 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.500 30.000 60.000 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0.000 126.000 30.000 134.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 7.000 30.000 32.500 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 34.500 30.000 60.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 126.000 30.000 134.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 7.000 30.000 32.500 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 34.500 30.000 60.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 126.000 30.000 134.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 7.000 30.000 32.500 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 34.500 30.000 60.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 126.000 30.000 134.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 8.500 30.000 31.000 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 36.000 30.000 58.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 127.500 30.000 132.500 ;
    END
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 164.500 30.000 166.500 ;
    END
  END iovss
  PIN padn
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 160.500 30.000 162.500 ;
    END
  END padn
  PIN padp
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 156.500 30.000 158.500 ;
    END
  END padp
  PIN vcm
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 148.500 30.000 150.500 ;
    END
  END vcm
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 160.000 18.400 162.900 ;
        RECT 26.900 160.000 30.000 166.500 ;
        RECT 0.000 162.900 26.900 164.500 ;
        RECT 0.000 164.500 4.000 166.500 ;
        RECT 6.000 164.500 26.900 166.500 ;
        RECT 0.000 166.500 30.000 178.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 140.000 30.000 148.500 ;
        RECT 0.000 148.500 13.400 150.500 ;
        RECT 16.600 148.500 30.000 155.800 ;
        RECT 0.000 150.500 16.600 155.800 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 140.000 30.000 148.500 ;
        RECT 0.000 148.500 13.400 150.500 ;
        RECT 16.600 148.500 30.000 158.000 ;
        RECT 0.000 150.500 11.600 156.100 ;
        RECT 11.600 150.500 16.600 158.000 ;
        RECT 0.000 156.100 3.100 158.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 140.000 30.000 146.860 ;
        RECT 0.000 146.860 12.360 152.140 ;
        RECT 17.640 146.860 30.000 152.140 ;
        RECT 0.000 152.140 30.000 154.860 ;
        RECT 0.000 154.860 2.060 158.000 ;
        RECT 12.640 154.860 30.000 158.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 140.000 30.000 148.500 ;
        RECT 0.000 148.500 13.400 150.500 ;
        RECT 16.600 148.500 30.000 158.000 ;
        RECT 0.000 150.500 11.600 156.100 ;
        RECT 11.600 150.500 16.600 158.000 ;
        RECT 0.000 156.100 3.100 158.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.200 18.400 162.900 ;
        RECT 26.900 162.200 30.000 164.500 ;
        RECT 0.000 162.900 26.900 164.500 ;
        RECT 0.000 164.500 4.000 166.500 ;
        RECT 6.000 164.500 30.000 166.500 ;
        RECT 0.000 166.500 30.000 178.000 ;
    END
    PORT
      LAYER Metal5 ;
        RECT 0.000 160.000 18.400 162.900 ;
        RECT 26.900 160.000 30.000 166.500 ;
        RECT 0.000 162.900 26.900 164.500 ;
        RECT 0.000 164.500 4.000 166.500 ;
        RECT 6.000 164.500 26.900 166.500 ;
        RECT 0.000 166.500 30.000 178.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 160.000 2.060 160.140 ;
        RECT 12.640 160.000 17.360 164.140 ;
        RECT 27.940 160.000 30.000 168.140 ;
        RECT 0.000 160.140 7.640 162.860 ;
        RECT 7.640 160.140 12.640 164.140 ;
        RECT 0.000 162.860 2.360 168.140 ;
        RECT 7.640 164.140 27.940 168.140 ;
        RECT 0.000 168.140 30.000 178.000 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 2.340 8.090 27.660 8.690 ;
      RECT 4.780 8.690 4.940 19.780 ;
      RECT 8.160 8.690 8.320 19.780 ;
      RECT 11.540 8.690 11.700 19.780 ;
      RECT 14.920 8.690 15.080 19.780 ;
      RECT 18.300 8.690 18.460 19.780 ;
      RECT 21.680 8.690 21.840 19.780 ;
      RECT 25.060 8.690 25.220 19.780 ;
      RECT 5.050 19.980 24.950 20.380 ;
      RECT 2.340 21.570 27.660 22.170 ;
      RECT 4.780 22.170 4.940 33.260 ;
      RECT 8.160 22.170 8.320 33.260 ;
      RECT 11.540 22.170 11.700 33.260 ;
      RECT 14.920 22.170 15.080 33.260 ;
      RECT 18.300 22.170 18.460 33.260 ;
      RECT 21.680 22.170 21.840 33.260 ;
      RECT 25.060 22.170 25.220 33.260 ;
      RECT 5.050 33.460 24.950 33.860 ;
      RECT 2.340 35.050 27.660 35.650 ;
      RECT 4.780 35.650 4.940 46.740 ;
      RECT 8.160 35.650 8.320 46.740 ;
      RECT 11.540 35.650 11.700 46.740 ;
      RECT 14.920 35.650 15.080 46.740 ;
      RECT 18.300 35.650 18.460 46.740 ;
      RECT 21.680 35.650 21.840 46.740 ;
      RECT 25.060 35.650 25.220 46.740 ;
      RECT 5.050 46.940 24.950 47.340 ;
      RECT 2.340 48.530 27.660 49.130 ;
      RECT 4.780 49.130 4.940 60.220 ;
      RECT 8.160 49.130 8.320 60.220 ;
      RECT 11.540 49.130 11.700 60.220 ;
      RECT 14.920 49.130 15.080 60.220 ;
      RECT 18.300 49.130 18.460 60.220 ;
      RECT 21.680 49.130 21.840 60.220 ;
      RECT 25.060 49.130 25.220 60.220 ;
      RECT 5.050 60.420 24.950 60.820 ;
      RECT 2.340 62.010 27.660 62.610 ;
      RECT 4.780 62.610 4.940 73.700 ;
      RECT 8.160 62.610 8.320 73.700 ;
      RECT 11.540 62.610 11.700 73.700 ;
      RECT 14.920 62.610 15.080 73.700 ;
      RECT 18.300 62.610 18.460 73.700 ;
      RECT 21.680 62.610 21.840 73.700 ;
      RECT 25.060 62.610 25.220 73.700 ;
      RECT 5.050 73.900 24.950 74.300 ;
      RECT 2.340 75.490 27.660 76.090 ;
      RECT 4.780 76.090 4.940 87.180 ;
      RECT 8.160 76.090 8.320 87.180 ;
      RECT 11.540 76.090 11.700 87.180 ;
      RECT 14.920 76.090 15.080 87.180 ;
      RECT 18.300 76.090 18.460 87.180 ;
      RECT 21.680 76.090 21.840 87.180 ;
      RECT 25.060 76.090 25.220 87.180 ;
      RECT 5.050 87.380 24.950 87.780 ;
      RECT 2.340 88.970 27.660 89.570 ;
      RECT 4.780 89.570 4.940 100.660 ;
      RECT 8.160 89.570 8.320 100.660 ;
      RECT 11.540 89.570 11.700 100.660 ;
      RECT 14.920 89.570 15.080 100.660 ;
      RECT 18.300 89.570 18.460 100.660 ;
      RECT 21.680 89.570 21.840 100.660 ;
      RECT 25.060 89.570 25.220 100.660 ;
      RECT 5.050 100.860 24.950 101.260 ;
      RECT 2.340 102.450 27.660 103.050 ;
      RECT 4.780 103.050 4.940 114.140 ;
      RECT 8.160 103.050 8.320 114.140 ;
      RECT 11.540 103.050 11.700 114.140 ;
      RECT 14.920 103.050 15.080 114.140 ;
      RECT 18.300 103.050 18.460 114.140 ;
      RECT 21.680 103.050 21.840 114.140 ;
      RECT 25.060 103.050 25.220 114.140 ;
      RECT 5.050 114.340 24.950 114.740 ;
      RECT 2.340 115.930 27.660 116.530 ;
      RECT 4.780 116.530 4.940 127.620 ;
      RECT 8.160 116.530 8.320 127.620 ;
      RECT 11.540 116.530 11.700 127.620 ;
      RECT 14.920 116.530 15.080 127.620 ;
      RECT 18.300 116.530 18.460 127.620 ;
      RECT 21.680 116.530 21.840 127.620 ;
      RECT 25.060 116.530 25.220 127.620 ;
      RECT 5.050 127.820 24.950 128.220 ;
      RECT 2.340 129.410 27.660 130.010 ;
      RECT 4.780 130.010 4.940 141.100 ;
      RECT 8.160 130.010 8.320 141.100 ;
      RECT 11.540 130.010 11.700 141.100 ;
      RECT 14.920 130.010 15.080 141.100 ;
      RECT 18.300 130.010 18.460 141.100 ;
      RECT 21.680 130.010 21.840 141.100 ;
      RECT 25.060 130.010 25.220 141.100 ;
      RECT 5.050 141.300 24.950 141.700 ;
      RECT 2.340 142.890 27.660 143.490 ;
      RECT 6.270 146.020 6.570 162.380 ;
      RECT 7.330 146.020 8.570 162.380 ;
      RECT 9.330 146.020 10.570 162.380 ;
      RECT 11.330 146.020 12.570 162.380 ;
      RECT 13.330 146.020 13.630 162.380 ;
      RECT 16.370 146.020 16.670 162.380 ;
      RECT 17.430 146.020 18.670 162.380 ;
      RECT 19.430 146.020 20.670 162.380 ;
      RECT 21.430 146.020 22.670 162.380 ;
      RECT 23.430 146.020 23.730 162.380 ;
    LAYER Metal2 ;
      RECT 2.300 8.000 2.900 165.100 ;
      RECT 27.100 8.000 27.700 143.580 ;
      RECT 14.500 19.780 15.500 146.000 ;
      RECT 3.700 146.000 6.600 162.400 ;
      RECT 13.300 146.000 16.700 162.400 ;
      RECT 23.400 146.000 26.300 162.400 ;
      RECT 6.600 156.700 11.000 158.300 ;
      RECT 19.000 160.700 23.400 162.300 ;
      RECT 2.300 165.100 5.400 165.900 ;
    LAYER Metal3 ;
      RECT 14.000 149.100 16.000 149.900 ;
      RECT 3.700 156.700 11.000 158.300 ;
      RECT 19.000 160.700 26.300 162.300 ;
      RECT 4.600 165.100 5.400 165.900 ;
    LAYER Metal4 ;
      RECT 14.000 149.100 16.000 149.900 ;
      RECT 3.700 156.700 11.000 158.300 ;
      RECT 19.000 160.700 26.300 162.300 ;
      RECT 4.600 165.100 5.400 165.900 ;
    LAYER Metal5 ;
      RECT 14.000 149.100 16.000 149.900 ;
      RECT 3.700 156.700 11.000 158.300 ;
      RECT 19.000 160.700 26.300 162.300 ;
      RECT 4.600 165.100 5.400 165.900 ;
    LAYER TopMetal1 ;
      RECT 14.000 148.500 16.000 150.500 ;
      RECT 3.700 156.500 11.000 158.500 ;
      RECT 19.000 160.500 26.300 162.500 ;
      RECT 4.000 164.500 6.000 166.500 ;
  END
END bovra_termination

END LIBRARY
