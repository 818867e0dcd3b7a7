VERSION 5.8 ;

MACRO and_case
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1 1 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1 1 ;
      LAYER Metal2 ;
        RECT 0 0 1 1 ;
    END
  END Y
END and_case

END LIBRARY
