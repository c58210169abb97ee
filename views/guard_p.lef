# guard_p, written by glade
VERSION 5.8 ; 
MACRO guard_p
    CLASS BLOCK  ;
    FOREIGN guard_p 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.780 BY 5.780 ;
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.030 0.030 5.750 0.390 ; 
                RECT 0.030 5.390 5.750 5.750 ; 
                RECT 0.030 0.390 0.390 5.390 ; 
                RECT 5.390 0.390 5.750 5.390 ; 
                RECT 0.030 0.030 5.750 0.390 ; 
        END 
    END vss 
END guard_p 
END LIBRARY 

