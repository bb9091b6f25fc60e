VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO etchmux_mux2tg_1
  CLASS CORE ;
  FOREIGN etchmux_mux2tg_1 0 0 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.260 0.740 0.530 3.020 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.050 1.760 1.350 2.140 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.060 1.300 3.320 1.790 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3796 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.500 1.300 3.760 1.790 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.850 2.350 1.010 3.560 ;
        RECT 3.400 2.350 3.560 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.850 0.220 1.010 1.000 ;
        RECT 3.400 0.220 3.560 1.000 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.380 3.200 3.220 3.360 ;
        RECT 0.710 1.560 0.870 1.790 ;
        RECT 0.710 1.400 1.350 1.560 ;
        RECT 1.190 0.600 1.350 1.400 ;
        RECT 1.530 0.810 1.690 3.000 ;
        RECT 2.040 0.600 2.200 3.000 ;
        RECT 2.380 1.670 2.540 3.200 ;
        RECT 2.720 0.810 2.880 3.000 ;
        RECT 3.060 2.130 3.220 3.200 ;
        RECT 3.940 2.130 4.100 3.030 ;
        RECT 3.060 1.970 4.100 2.130 ;
        RECT 3.940 0.740 4.100 1.970 ;
        RECT 1.190 0.440 2.200 0.600 ;
  END
END etchmux_mux2tg_1

MACRO etchmux_mux2ci_1
  CLASS CORE ;
  FOREIGN etchmux_mux2ci_1 0 0 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.320 0.740 0.590 3.020 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1326 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.160 2.010 1.650 2.450 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1326 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.290 1.240 2.780 1.870 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2652 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.960 1.240 3.255 1.920 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.910 2.630 1.070 3.560 ;
        RECT 2.875 2.630 3.035 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 0.220 1.070 1.060 ;
        RECT 2.875 0.220 3.035 1.060 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.770 1.830 0.930 1.880 ;
        RECT 1.830 1.830 1.990 2.890 ;
        RECT 2.170 2.260 2.330 2.310 ;
        RECT 3.435 2.260 3.595 2.890 ;
        RECT 2.170 2.100 3.595 2.260 ;
        RECT 2.170 2.050 2.330 2.100 ;
        RECT 0.770 1.670 1.990 1.830 ;
        RECT 0.770 1.620 0.930 1.670 ;
        RECT 1.830 0.800 1.990 1.670 ;
        RECT 3.435 0.800 3.595 2.100 ;
  END
END etchmux_mux2ci_1

MACRO etchmux_mux2aoi_1
  CLASS CORE ;
  FOREIGN etchmux_mux2aoi_1 0 0 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6256 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.560 2.600 3.720 3.020 ;
        RECT 3.560 1.100 3.940 2.600 ;
        RECT 3.560 0.740 3.720 1.100 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.740 1.540 3.040 1.900 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.260 1.540 2.560 1.900 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3042 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.730 1.240 1.230 1.580 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.900 2.150 1.060 3.560 ;
        RECT 2.940 2.150 3.100 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.900 0.220 1.060 1.060 ;
        RECT 2.940 0.220 3.100 1.000 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.410 2.930 2.590 3.090 ;
        RECT 0.390 1.920 0.550 2.750 ;
        RECT 1.410 2.150 1.570 2.930 ;
        RECT 0.390 1.880 1.410 1.920 ;
        RECT 0.200 1.760 1.410 1.880 ;
        RECT 0.200 1.720 0.550 1.760 ;
        RECT 0.390 0.800 0.550 1.720 ;
        RECT 1.920 1.360 2.080 2.750 ;
        RECT 2.430 2.150 2.590 2.930 ;
        RECT 3.220 1.360 3.380 1.850 ;
        RECT 1.920 1.200 3.380 1.360 ;
        RECT 1.920 0.740 2.080 1.200 ;
  END
END etchmux_mux2aoi_1

MACRO etchmux_einv_1
  CLASS CORE ;
  FOREIGN etchmux_einv_1 0 0 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.860 2.090 2.640 3.030 ;
        RECT 2.280 1.220 2.640 2.090 ;
        RECT 1.860 0.620 2.640 1.220 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.620 1.420 2.100 1.900 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2834 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 1.810 1.080 2.300 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 1.040 2.560 1.200 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 0.220 1.200 0.880 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.360 1.630 0.520 3.160 ;
        RECT 1.210 1.630 1.370 1.680 ;
        RECT 0.360 1.470 1.370 1.630 ;
        RECT 0.360 0.620 0.520 1.470 ;
        RECT 1.210 1.420 1.370 1.470 ;
  END
END etchmux_einv_1

MACRO etchmux_einv_2
  CLASS CORE ;
  FOREIGN etchmux_einv_2 0 0 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.140 1.900 3.300 2.690 ;
        RECT 2.700 1.400 3.300 1.900 ;
        RECT 3.140 1.010 3.300 1.400 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.500 1.420 4.050 1.900 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.429 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.700 1.810 1.080 2.300 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 1.040 2.560 1.200 3.560 ;
        RECT 2.060 2.560 2.220 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 0.220 1.200 0.880 ;
        RECT 2.060 0.220 2.220 0.880 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.360 1.630 0.520 3.160 ;
        RECT 2.630 3.110 2.790 3.160 ;
        RECT 2.630 2.950 3.860 3.110 ;
        RECT 2.630 2.300 2.790 2.950 ;
        RECT 1.500 2.140 2.840 2.300 ;
        RECT 0.360 1.470 1.760 1.630 ;
        RECT 0.360 0.620 0.520 1.470 ;
        RECT 1.500 1.060 2.840 1.220 ;
        RECT 2.630 0.830 2.790 1.060 ;
        RECT 2.630 0.670 3.860 0.830 ;
        RECT 2.630 0.620 2.790 0.670 ;
  END
END etchmux_einv_2

END LIBRARY
