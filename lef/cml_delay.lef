# Written by hilint.lef from cml_delay.gds and cml_delay.cdl; rebuilt by make.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_delay
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_delay 0 0 ;
  SIZE 70 BY 413.68 ;
  SYMMETRY X Y ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.5 0 3.5 413.68 ;
        RECT 66.5 0 69.5 413.68 ;
    END
  END VCC
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 46.75 410.08 47.25 413.68 ;
    END
  END VDDL
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 5.5 0 8.5 413.68 ;
        RECT 61.5 0 64.5 413.68 ;
    END
  END GND
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.75 0 26.25 1.1 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 43.75 0 44.25 1.1 ;
    END
  END INN
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 27.75 352.44 28.25 413.68 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 26.75 351.44 27.25 413.68 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.75 352.44 26.25 413.68 ;
    END
  END C2
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.34 215.635 70 216.635 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 215.635 28.66 216.635 ;
    END
  END OUTN
  OBS
    LAYER Metal1 ;
      RECT 0 0 70 413.68 ;
    LAYER Metal2 ;
      RECT 0 0 70 413.68 ;
    LAYER Metal3 ;
      RECT 24.835 0.6 26.25 1.1 ;
      RECT 32.75 0.6 37.25 1.1 ;
      RECT 43.75 0.6 45.165 1.1 ;
      RECT 0.5 1.6 69.5 3.6 ;
      RECT 5.5 4.1 64.5 6.1 ;
      RECT 25.435 21.11 44.565 22.61 ;
      RECT 18.26 23.11 25.835 24.61 ;
      RECT 44.165 23.11 51.74 24.61 ;
      RECT 32.75 25.11 37.25 25.61 ;
      RECT 0.5 26.11 69.5 28.11 ;
      RECT 5.5 28.61 64.5 30.61 ;
      RECT 25.435 45.62 44.565 47.12 ;
      RECT 18.26 47.62 25.835 49.12 ;
      RECT 44.165 47.62 51.74 49.12 ;
      RECT 32.75 49.62 37.25 50.12 ;
      RECT 0.5 50.62 69.5 52.62 ;
      RECT 5.5 53.12 64.5 55.12 ;
      RECT 25.435 70.13 44.565 71.63 ;
      RECT 18.26 72.13 25.835 73.63 ;
      RECT 44.165 72.13 51.74 73.63 ;
      RECT 32.75 74.13 37.25 74.63 ;
      RECT 0.5 75.13 69.5 77.13 ;
      RECT 5.5 77.63 64.5 79.63 ;
      RECT 13.75 94.64 24.735 96.14 ;
      RECT 25.435 94.64 44.565 96.14 ;
      RECT 45.265 94.64 56.25 96.14 ;
      RECT 32.75 96.64 37.25 97.14 ;
      RECT 20.75 97.64 25.835 99.14 ;
      RECT 44.165 97.64 49.25 99.14 ;
      RECT 0.5 99.64 69.5 101.64 ;
      RECT 5.5 102.14 64.5 104.14 ;
      RECT 25.435 119.15 44.565 120.65 ;
      RECT 15.495 121.15 24.735 122.65 ;
      RECT 45.265 121.15 54.505 122.65 ;
      RECT 24.61 123.15 45.39 123.65 ;
      RECT 0.5 124.15 69.5 126.15 ;
      RECT 5.5 126.65 64.5 128.65 ;
      RECT 17.095 143.185 26.66 144.185 ;
      RECT 43.34 143.185 52.905 144.185 ;
      RECT 14.395 144.685 55.605 146.685 ;
      RECT 24.61 147.185 45.39 147.685 ;
      RECT 13.75 148.185 16.995 149.685 ;
      RECT 53.005 148.185 56.25 149.685 ;
      RECT 0.5 150.185 69.5 152.185 ;
      RECT 5.5 152.685 64.5 154.685 ;
      RECT 14.395 169.22 55.605 171.22 ;
      RECT 17.095 171.72 26.66 172.72 ;
      RECT 43.34 171.72 52.905 172.72 ;
      RECT 22.3 173.22 29.425 174.22 ;
      RECT 40.575 173.22 47.7 174.22 ;
      RECT 12.2 174.72 57.8 176.72 ;
      RECT 5.5 177.22 64.5 179.22 ;
      RECT 20.625 187.53 60.5 189.53 ;
      RECT 9.5 190.03 40.225 192.03 ;
      RECT 12.2 192.53 28.675 194.53 ;
      RECT 41.325 192.53 57.8 194.53 ;
      RECT 0.5 195.03 69.5 197.03 ;
      RECT 26.61 197.53 43.39 198.03 ;
      RECT 5.5 198.53 64.5 200.53 ;
      RECT 16.395 213.135 53.605 215.135 ;
      RECT 27.45 217.135 31.25 217.635 ;
      RECT 33.75 217.135 36.25 217.635 ;
      RECT 38.75 217.135 42.55 217.635 ;
      RECT 5.5 218.135 64.5 220.135 ;
      RECT 27.975 231.35 42.025 231.85 ;
      RECT 9.5 232.35 27.425 234.35 ;
      RECT 42.575 232.35 60.5 234.35 ;
      RECT 27.45 234.85 30.25 235.35 ;
      RECT 33.75 234.85 36.25 235.35 ;
      RECT 39.75 234.85 42.55 235.35 ;
      RECT 5.5 235.85 64.5 237.85 ;
      RECT 27.975 249.065 42.025 249.565 ;
      RECT 9.5 250.065 27.425 252.065 ;
      RECT 42.575 250.065 60.5 252.065 ;
      RECT 27.45 252.565 30.25 253.065 ;
      RECT 33.75 252.565 36.25 253.065 ;
      RECT 39.75 252.565 42.55 253.065 ;
      RECT 5.5 253.565 64.5 255.565 ;
      RECT 27.975 266.78 42.025 267.28 ;
      RECT 9.5 267.78 27.425 269.78 ;
      RECT 42.575 267.78 60.5 269.78 ;
      RECT 27.45 270.28 29.25 270.78 ;
      RECT 33.75 270.28 36.25 270.78 ;
      RECT 40.75 270.28 42.55 270.78 ;
      RECT 5.5 271.28 64.5 273.28 ;
      RECT 27.975 284.495 42.025 284.995 ;
      RECT 9.5 285.495 27.425 287.495 ;
      RECT 42.575 285.495 60.5 287.495 ;
      RECT 27.45 287.995 29.25 288.495 ;
      RECT 33.75 287.995 36.25 288.495 ;
      RECT 40.75 287.995 42.55 288.495 ;
      RECT 5.5 288.995 64.5 290.995 ;
      RECT 27.975 302.21 42.025 302.71 ;
      RECT 9.5 303.21 27.425 305.21 ;
      RECT 42.575 303.21 60.5 305.21 ;
      RECT 27.45 305.71 29.25 306.21 ;
      RECT 33.75 305.71 36.25 306.21 ;
      RECT 40.75 305.71 42.55 306.21 ;
      RECT 5.5 306.71 64.5 308.71 ;
      RECT 27.975 319.925 42.025 320.425 ;
      RECT 9.5 320.925 27.425 322.925 ;
      RECT 42.575 320.925 60.5 322.925 ;
      RECT 27.45 323.425 29.25 323.925 ;
      RECT 33.75 323.425 36.25 323.925 ;
      RECT 40.75 323.425 42.55 323.925 ;
      RECT 5.5 324.425 64.5 326.425 ;
      RECT 27.975 337.64 42.025 338.14 ;
      RECT 9.5 338.64 27.425 340.64 ;
      RECT 42.575 338.64 60.5 340.64 ;
      RECT 5.5 341.14 64.5 343.14 ;
      RECT 19.64 351.44 27.25 351.94 ;
      RECT 42.75 351.44 50.36 351.94 ;
      RECT 11.24 352.44 26.25 352.94 ;
      RECT 27.75 352.44 28.44 352.94 ;
      RECT 41.56 352.44 42.25 352.94 ;
      RECT 43.75 352.44 58.76 352.94 ;
      RECT 9.95 353.44 10.47 353.94 ;
      RECT 18.35 353.44 18.87 353.94 ;
      RECT 26.75 353.44 27.27 353.94 ;
      RECT 42.73 353.44 43.25 353.94 ;
      RECT 51.13 353.44 51.65 353.94 ;
      RECT 59.53 353.44 60.05 353.94 ;
      RECT 28.75 354.44 33.25 354.94 ;
      RECT 36.75 354.44 41.25 354.94 ;
      RECT 20.35 355.44 30.25 355.94 ;
      RECT 39.75 355.44 49.65 355.94 ;
      RECT 11.95 356.44 29.25 356.94 ;
      RECT 40.75 356.44 58.05 356.94 ;
      RECT 9.95 379.15 12.45 379.65 ;
      RECT 18.35 379.15 20.85 379.65 ;
      RECT 26.75 379.15 29.25 379.65 ;
      RECT 40.75 379.15 43.25 379.65 ;
      RECT 49.15 379.15 51.65 379.65 ;
      RECT 57.55 379.15 60.05 379.65 ;
      RECT 0.5 380.15 69.5 382.15 ;
      RECT 5.5 382.65 64.5 384.65 ;
      RECT 32.75 385.15 58.29 385.65 ;
      RECT 24.75 386.15 36.25 386.65 ;
      RECT 43.75 386.15 46.75 386.65 ;
      RECT 13.11 387.15 38.25 387.65 ;
      RECT 40.05 387.15 42.25 387.65 ;
      RECT 42.75 387.15 43.55 387.65 ;
      RECT 32.75 405.08 53.37 405.58 ;
      RECT 29.85 406.08 36.25 406.58 ;
      RECT 27.75 407.08 39.885 407.58 ;
      RECT 26.75 408.08 43.085 408.58 ;
      RECT 25.75 409.08 46.285 409.58 ;
      RECT 18.73 410.08 38.25 410.58 ;
      RECT 40.4 410.08 47.25 410.58 ;
      RECT 0.5 411.08 69.5 413.08 ;
    LAYER Metal4 ;
      RECT 32.75 0.6 33.25 405.58 ;
      RECT 36.75 0.6 37.25 405.58 ;
      RECT 0.5 1.6 3.5 3.6 ;
      RECT 66.5 1.6 69.5 3.6 ;
      RECT 5.5 4.1 8.5 6.1 ;
      RECT 61.5 4.1 64.5 6.1 ;
      RECT 20.75 23.11 22.25 99.14 ;
      RECT 47.75 23.11 49.25 99.14 ;
      RECT 0.5 26.11 3.5 28.11 ;
      RECT 66.5 26.11 69.5 28.11 ;
      RECT 5.5 28.61 8.5 30.61 ;
      RECT 61.5 28.61 64.5 30.61 ;
      RECT 0.5 50.62 3.5 52.62 ;
      RECT 66.5 50.62 69.5 52.62 ;
      RECT 5.5 53.12 8.5 55.12 ;
      RECT 61.5 53.12 64.5 55.12 ;
      RECT 0.5 75.13 3.5 77.13 ;
      RECT 66.5 75.13 69.5 77.13 ;
      RECT 5.5 77.63 8.5 79.63 ;
      RECT 61.5 77.63 64.5 79.63 ;
      RECT 13.75 94.64 15.25 149.685 ;
      RECT 54.75 94.64 56.25 149.685 ;
      RECT 0.5 99.64 3.5 101.64 ;
      RECT 66.5 99.64 69.5 101.64 ;
      RECT 5.5 102.14 8.5 104.14 ;
      RECT 61.5 102.14 64.5 104.14 ;
      RECT 0.5 124.15 3.5 126.15 ;
      RECT 66.5 124.15 69.5 126.15 ;
      RECT 5.5 126.65 8.5 128.65 ;
      RECT 61.5 126.65 64.5 128.65 ;
      RECT 22.3 143.185 23.3 174.22 ;
      RECT 46.7 143.185 47.7 174.22 ;
      RECT 0.5 150.185 3.5 152.185 ;
      RECT 66.5 150.185 69.5 152.185 ;
      RECT 5.5 152.685 8.5 154.685 ;
      RECT 61.5 152.685 64.5 154.685 ;
      RECT 5.5 177.22 8.5 179.22 ;
      RECT 61.5 177.22 64.5 179.22 ;
      RECT 58.5 187.53 60.5 340.64 ;
      RECT 9.5 190.03 11.5 340.64 ;
      RECT 0.5 195.03 3.5 197.03 ;
      RECT 66.5 195.03 69.5 197.03 ;
      RECT 31.75 197.53 32.25 410.58 ;
      RECT 37.75 197.53 38.25 410.58 ;
      RECT 5.5 198.53 8.5 200.53 ;
      RECT 61.5 198.53 64.5 200.53 ;
      RECT 30.75 217.135 31.25 354.94 ;
      RECT 33.75 217.135 34.25 406.58 ;
      RECT 35.75 217.135 36.25 406.58 ;
      RECT 38.75 217.135 39.25 354.94 ;
      RECT 5.5 218.135 8.5 220.135 ;
      RECT 61.5 218.135 64.5 220.135 ;
      RECT 29.75 234.85 30.25 355.94 ;
      RECT 39.75 234.85 40.25 355.94 ;
      RECT 5.5 235.85 8.5 237.85 ;
      RECT 61.5 235.85 64.5 237.85 ;
      RECT 5.5 253.565 8.5 255.565 ;
      RECT 61.5 253.565 64.5 255.565 ;
      RECT 28.75 270.28 29.25 356.94 ;
      RECT 40.75 270.28 41.25 356.94 ;
      RECT 5.5 271.28 8.5 273.28 ;
      RECT 61.5 271.28 64.5 273.28 ;
      RECT 5.5 288.995 8.5 290.995 ;
      RECT 61.5 288.995 64.5 290.995 ;
      RECT 5.5 306.71 8.5 308.71 ;
      RECT 61.5 306.71 64.5 308.71 ;
      RECT 5.5 324.425 8.5 326.425 ;
      RECT 61.5 324.425 64.5 326.425 ;
      RECT 5.5 341.14 8.5 343.14 ;
      RECT 61.5 341.14 64.5 343.14 ;
      RECT 42.75 351.44 43.25 387.65 ;
      RECT 41.75 352.44 42.25 387.65 ;
      RECT 43.75 352.44 44.25 386.65 ;
      RECT 0.5 380.15 3.5 382.15 ;
      RECT 66.5 380.15 69.5 382.15 ;
      RECT 5.5 382.65 8.5 384.65 ;
      RECT 61.5 382.65 64.5 384.65 ;
      RECT 0.5 411.08 3.5 413.08 ;
      RECT 66.5 411.08 69.5 413.08 ;
    LAYER Metal5 ;
      RECT 0.5 1.6 3.5 3.6 ;
      RECT 66.5 1.6 69.5 3.6 ;
      RECT 5.5 4.1 8.5 6.1 ;
      RECT 61.5 4.1 64.5 6.1 ;
      RECT 0.5 26.11 3.5 28.11 ;
      RECT 66.5 26.11 69.5 28.11 ;
      RECT 5.5 28.61 8.5 30.61 ;
      RECT 61.5 28.61 64.5 30.61 ;
      RECT 0.5 50.62 3.5 52.62 ;
      RECT 66.5 50.62 69.5 52.62 ;
      RECT 5.5 53.12 8.5 55.12 ;
      RECT 61.5 53.12 64.5 55.12 ;
      RECT 0.5 75.13 3.5 77.13 ;
      RECT 66.5 75.13 69.5 77.13 ;
      RECT 5.5 77.63 8.5 79.63 ;
      RECT 61.5 77.63 64.5 79.63 ;
      RECT 0.5 99.64 3.5 101.64 ;
      RECT 66.5 99.64 69.5 101.64 ;
      RECT 5.5 102.14 8.5 104.14 ;
      RECT 61.5 102.14 64.5 104.14 ;
      RECT 0.5 124.15 3.5 126.15 ;
      RECT 66.5 124.15 69.5 126.15 ;
      RECT 5.5 126.65 8.5 128.65 ;
      RECT 61.5 126.65 64.5 128.65 ;
      RECT 0.5 150.185 3.5 152.185 ;
      RECT 66.5 150.185 69.5 152.185 ;
      RECT 5.5 152.685 8.5 154.685 ;
      RECT 61.5 152.685 64.5 154.685 ;
      RECT 5.5 177.22 8.5 179.22 ;
      RECT 61.5 177.22 64.5 179.22 ;
      RECT 0.5 195.03 3.5 197.03 ;
      RECT 66.5 195.03 69.5 197.03 ;
      RECT 5.5 198.53 8.5 200.53 ;
      RECT 61.5 198.53 64.5 200.53 ;
      RECT 5.5 218.135 8.5 220.135 ;
      RECT 61.5 218.135 64.5 220.135 ;
      RECT 5.5 235.85 8.5 237.85 ;
      RECT 61.5 235.85 64.5 237.85 ;
      RECT 5.5 253.565 8.5 255.565 ;
      RECT 61.5 253.565 64.5 255.565 ;
      RECT 5.5 271.28 8.5 273.28 ;
      RECT 61.5 271.28 64.5 273.28 ;
      RECT 5.5 288.995 8.5 290.995 ;
      RECT 61.5 288.995 64.5 290.995 ;
      RECT 5.5 306.71 8.5 308.71 ;
      RECT 61.5 306.71 64.5 308.71 ;
      RECT 5.5 324.425 8.5 326.425 ;
      RECT 61.5 324.425 64.5 326.425 ;
      RECT 5.5 341.14 8.5 343.14 ;
      RECT 61.5 341.14 64.5 343.14 ;
      RECT 0.5 380.15 3.5 382.15 ;
      RECT 66.5 380.15 69.5 382.15 ;
      RECT 5.5 382.65 8.5 384.65 ;
      RECT 61.5 382.65 64.5 384.65 ;
      RECT 0.5 411.08 3.5 413.08 ;
      RECT 66.5 411.08 69.5 413.08 ;
  END
END cml_delay

END LIBRARY
