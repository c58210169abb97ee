# delay_cell_x4, written by glade
VERSION 5.8 ; 
MACRO delay_cell_x4
    CLASS BLOCK  ;
    FOREIGN delay_cell_x4 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.600 BY 5.910 ;
    PIN inp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.435 3.425 1.565 3.635 ; 
                RECT 0.475 2.565 0.685 3.635 ; 
            LAYER Metal2 ;
                RECT 0.000 2.610 0.725 2.810 ; 
                RECT 0.435 2.610 0.725 2.810 ; 
        END 
    END inp 
    PIN inn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.715 3.425 3.845 3.635 ; 
                RECT 2.755 2.565 2.965 3.635 ; 
            LAYER Metal2 ;
                RECT 0.000 3.430 3.005 3.630 ; 
                RECT 0.435 3.430 0.725 3.630 ; 
        END 
    END inn 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.070 1.140 1.230 1.440 ; 
                RECT 1.000 1.140 1.300 1.440 ; 
                RECT 2.210 1.005 2.370 1.440 ; 
                RECT 2.140 1.140 2.440 1.440 ; 
                RECT 1.070 3.965 1.230 4.930 ; 
                RECT 1.000 4.630 1.300 4.930 ; 
                RECT 2.210 4.605 2.370 4.930 ; 
                RECT 2.140 4.630 2.440 4.930 ; 
                RECT 3.285 1.785 4.985 1.995 ; 
                RECT 3.285 3.015 3.575 3.225 ; 
                RECT 3.325 1.785 3.535 3.225 ; 
            LAYER Metal2 ;
                RECT 0.900 1.140 1.400 1.430 ; 
                RECT 2.040 1.140 2.540 1.430 ; 
                RECT 0.900 4.630 1.400 4.920 ; 
                RECT 2.040 4.630 2.540 4.920 ; 
                RECT 1.005 2.610 5.285 2.810 ; 
                RECT 1.005 3.020 3.575 3.220 ; 
                RECT 4.995 2.610 5.285 2.810 ; 
            LAYER Metal3 ;
                RECT 1.050 1.140 1.250 4.920 ; 
                RECT 2.190 1.140 2.390 4.920 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.005 1.785 2.705 1.995 ; 
                RECT 1.005 3.015 1.295 3.225 ; 
                RECT 1.045 1.785 1.255 3.225 ; 
                RECT 3.350 1.140 3.510 1.440 ; 
                RECT 3.280 1.140 3.580 1.440 ; 
                RECT 4.490 1.005 4.650 1.440 ; 
                RECT 4.420 1.140 4.720 1.440 ; 
                RECT 3.350 3.965 3.510 4.930 ; 
                RECT 3.280 4.630 3.580 4.930 ; 
                RECT 4.490 4.605 4.650 4.930 ; 
                RECT 4.420 4.630 4.720 4.930 ; 
            LAYER Metal2 ;
                RECT 3.180 1.140 3.680 1.430 ; 
                RECT 4.320 1.140 4.820 1.430 ; 
                RECT 3.180 4.630 3.680 4.920 ; 
                RECT 4.320 4.630 4.820 4.920 ; 
                RECT 3.285 3.430 5.285 3.630 ; 
                RECT 1.005 1.790 3.575 1.990 ; 
                RECT 4.995 3.430 5.285 3.630 ; 
            LAYER Metal3 ;
                RECT 3.330 1.140 3.530 4.920 ; 
                RECT 4.470 1.140 4.670 4.920 ; 
        END 
    END outn 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.500 3.965 0.660 5.520 ; 
                RECT 1.640 3.965 1.800 5.520 ; 
                RECT 2.780 3.965 2.940 5.520 ; 
                RECT 3.920 3.965 4.080 5.520 ; 
                RECT 5.060 3.965 5.220 5.520 ; 
                RECT 0.430 5.370 5.290 5.670 ; 
        END 
    END vdd 
    PIN ctrl 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.500 0.510 0.660 1.415 ; 
                RECT 1.640 0.510 1.800 1.415 ; 
                RECT 2.780 0.510 2.940 1.415 ; 
                RECT 3.920 0.510 4.080 1.415 ; 
                RECT 5.060 0.510 5.220 1.415 ; 
                RECT 0.430 0.510 5.290 0.810 ; 
        END 
    END ctrl 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.430 0.030 5.290 0.330 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.800 0.985 0.930 1.585 ; 
            RECT 0.800 3.835 0.930 5.035 ; 
            RECT 1.370 0.985 1.500 1.585 ; 
            RECT 1.370 3.835 1.500 5.035 ; 
            RECT 1.940 0.985 2.070 1.285 ; 
            RECT 1.940 4.435 2.070 5.035 ; 
            RECT 2.510 0.985 2.640 1.285 ; 
            RECT 2.510 4.435 2.640 5.035 ; 
            RECT 3.080 0.985 3.210 1.585 ; 
            RECT 3.080 3.835 3.210 5.035 ; 
            RECT 3.650 0.985 3.780 1.585 ; 
            RECT 3.650 3.835 3.780 5.035 ; 
            RECT 4.220 0.985 4.350 1.285 ; 
            RECT 4.220 4.435 4.350 5.035 ; 
            RECT 4.790 0.985 4.920 1.285 ; 
            RECT 4.790 4.435 4.920 5.035 ; 
    END 
END delay_cell_x4 
END LIBRARY 

