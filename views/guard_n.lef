# guard_n, written by glade
VERSION 5.8 ; 
MACRO guard_n
    CLASS BLOCK  ;
    FOREIGN guard_n 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 6.200 BY 6.200 ;
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.240 0.240 5.960 0.600 ; 
                RECT 0.240 5.600 5.960 5.960 ; 
                RECT 0.240 0.600 0.600 5.600 ; 
                RECT 5.600 0.600 5.960 5.600 ; 
                RECT 0.240 0.240 5.960 0.600 ; 
        END 
    END vdd 
END guard_n 
END LIBRARY 

