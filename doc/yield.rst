.. Written by benches/review/yield_table.py from the runs of make yield. Edit neither by hand.

At tt, 60 of 60 dice pass after trim. Vref at code 7 spreads by 2.97 mV (1 sigma), and TC after trim has a mean of 27.3 ppm/C, a sigma of 8.4 ppm/C and a worst of 50.1 ppm/C.

.. list-table::
   :header-rows: 1

   * - Sample
     - Vref at code 7 (mV)
     - Code
     - Trimmed Vref (mV)
     - Box TC (ppm/C)
     - Temperature error (C)
     - Pass
   * - 1
     - 600.66
     - 7
     - 600.66
     - 24.3
     - 2.18
     - 1
   * - 2
     - 602.11
     - 6
     - 600.59
     - 24.1
     - 2.26
     - 1
   * - 3
     - 599.03
     - 8
     - 600.57
     - 26.9
     - 2.01
     - 1
   * - 4
     - 601.06
     - 6
     - 599.58
     - 18.3
     - 2.12
     - 1
   * - 5
     - 602.09
     - 6
     - 600.58
     - 26.3
     - 2.29
     - 1
   * - 6
     - 595.92
     - 10
     - 600.43
     - 26.3
     - 2.04
     - 1
   * - 7
     - 598.70
     - 8
     - 600.18
     - 20.0
     - 2.09
     - 1
   * - 8
     - 597.38
     - 9
     - 600.40
     - 30.2
     - 1.92
     - 1
   * - 9
     - 603.07
     - 5
     - 600.08
     - 26.7
     - 2.36
     - 1
   * - 10
     - 597.32
     - 9
     - 600.33
     - 26.9
     - 2.09
     - 1
   * - 11
     - 607.11
     - 2
     - 599.69
     - 50.0
     - 2.46
     - 1
   * - 12
     - 601.02
     - 6
     - 599.53
     - 22.1
     - 2.25
     - 1
   * - 13
     - 604.02
     - 4
     - 599.50
     - 25.4
     - 2.20
     - 1
   * - 14
     - 604.98
     - 4
     - 600.54
     - 43.6
     - 2.45
     - 1
   * - 15
     - 602.13
     - 6
     - 600.63
     - 25.1
     - 2.25
     - 1
   * - 16
     - 598.02
     - 8
     - 599.54
     - 19.1
     - 2.15
     - 1
   * - 17
     - 601.05
     - 6
     - 599.55
     - 22.0
     - 2.18
     - 1
   * - 18
     - 593.53
     - 11
     - 599.68
     - 47.9
     - 1.75
     - 1
   * - 19
     - 605.29
     - 3
     - 599.36
     - 44.5
     - 2.40
     - 1
   * - 20
     - 600.56
     - 7
     - 600.56
     - 18.5
     - 2.16
     - 1
   * - 21
     - 602.01
     - 6
     - 600.52
     - 17.1
     - 2.22
     - 1
   * - 22
     - 601.32
     - 6
     - 599.82
     - 35.3
     - 2.35
     - 1
   * - 23
     - 596.53
     - 9
     - 599.57
     - 29.6
     - 1.96
     - 1
   * - 24
     - 600.29
     - 7
     - 600.29
     - 20.7
     - 2.17
     - 1
   * - 25
     - 599.49
     - 7
     - 599.49
     - 24.5
     - 2.21
     - 1
   * - 26
     - 593.10
     - 12
     - 600.74
     - 50.1
     - 1.72
     - 1
   * - 27
     - 599.10
     - 8
     - 600.63
     - 20.5
     - 2.16
     - 1
   * - 28
     - 597.52
     - 9
     - 600.53
     - 29.2
     - 2.03
     - 1
   * - 29
     - 601.34
     - 6
     - 599.82
     - 36.9
     - 2.39
     - 1
   * - 30
     - 598.20
     - 8
     - 599.69
     - 26.1
     - 2.04
     - 1
   * - 31
     - 598.45
     - 8
     - 599.93
     - 21.0
     - 2.16
     - 1
   * - 32
     - 599.58
     - 7
     - 599.58
     - 20.8
     - 2.09
     - 1
   * - 33
     - 599.06
     - 8
     - 600.58
     - 19.5
     - 2.10
     - 1
   * - 34
     - 602.86
     - 5
     - 599.87
     - 43.9
     - 2.42
     - 1
   * - 35
     - 600.35
     - 7
     - 600.35
     - 21.1
     - 2.11
     - 1
   * - 36
     - 600.90
     - 6
     - 599.41
     - 20.7
     - 2.21
     - 1
   * - 37
     - 596.09
     - 10
     - 600.62
     - 37.0
     - 1.92
     - 1
   * - 38
     - 594.18
     - 11
     - 600.27
     - 40.4
     - 1.80
     - 1
   * - 39
     - 602.77
     - 5
     - 599.78
     - 23.4
     - 2.26
     - 1
   * - 40
     - 601.83
     - 6
     - 600.33
     - 18.0
     - 2.18
     - 1
   * - 41
     - 603.68
     - 5
     - 600.67
     - 33.8
     - 2.30
     - 1
   * - 42
     - 602.16
     - 6
     - 600.64
     - 23.2
     - 2.28
     - 1
   * - 43
     - 599.33
     - 7
     - 599.33
     - 33.7
     - 2.35
     - 1
   * - 44
     - 597.66
     - 9
     - 600.64
     - 20.5
     - 2.08
     - 1
   * - 45
     - 595.24
     - 10
     - 599.78
     - 29.4
     - 1.94
     - 1
   * - 46
     - 596.86
     - 9
     - 599.88
     - 25.4
     - 2.10
     - 1
   * - 47
     - 598.39
     - 8
     - 599.90
     - 23.4
     - 2.05
     - 1
   * - 48
     - 602.83
     - 5
     - 599.84
     - 33.2
     - 2.43
     - 1
   * - 49
     - 604.64
     - 4
     - 600.11
     - 24.9
     - 2.24
     - 1
   * - 50
     - 598.75
     - 8
     - 600.26
     - 21.5
     - 2.08
     - 1
   * - 51
     - 597.28
     - 9
     - 600.30
     - 28.4
     - 2.00
     - 1
   * - 52
     - 599.75
     - 7
     - 599.75
     - 17.9
     - 2.15
     - 1
   * - 53
     - 598.99
     - 8
     - 600.49
     - 22.8
     - 2.20
     - 1
   * - 54
     - 599.82
     - 7
     - 599.82
     - 20.0
     - 2.15
     - 1
   * - 55
     - 598.92
     - 8
     - 600.42
     - 24.3
     - 2.06
     - 1
   * - 56
     - 597.62
     - 9
     - 600.68
     - 20.3
     - 2.12
     - 1
   * - 57
     - 599.27
     - 7
     - 599.27
     - 22.4
     - 2.21
     - 1
   * - 58
     - 603.95
     - 4
     - 599.46
     - 36.0
     - 2.29
     - 1
   * - 59
     - 596.43
     - 9
     - 599.45
     - 26.0
     - 2.01
     - 1
   * - 60
     - 603.45
     - 5
     - 600.42
     - 29.7
     - 2.25
     - 1

At ss, 20 of 20 dice pass after trim. Vref at code 7 spreads by 3.49 mV (1 sigma), and TC after trim has a mean of 29.4 ppm/C, a sigma of 10.8 ppm/C and a worst of 51.0 ppm/C.

.. list-table::
   :header-rows: 1

   * - Sample
     - Vref at code 7 (mV)
     - Code
     - Trimmed Vref (mV)
     - Box TC (ppm/C)
     - Temperature error (C)
     - Pass
   * - 1
     - 601.34
     - 6
     - 599.83
     - 28.3
     - 2.28
     - 1
   * - 2
     - 602.90
     - 5
     - 599.90
     - 28.6
     - 2.36
     - 1
   * - 3
     - 599.60
     - 7
     - 599.60
     - 22.9
     - 2.10
     - 1
   * - 4
     - 601.80
     - 6
     - 600.31
     - 18.1
     - 2.17
     - 1
   * - 5
     - 602.80
     - 5
     - 599.80
     - 31.1
     - 2.38
     - 1
   * - 6
     - 596.53
     - 9
     - 599.53
     - 22.1
     - 2.13
     - 1
   * - 7
     - 599.48
     - 7
     - 599.48
     - 19.5
     - 2.18
     - 1
   * - 8
     - 597.85
     - 8
     - 599.35
     - 26.4
     - 2.00
     - 1
   * - 9
     - 603.97
     - 4
     - 599.51
     - 32.2
     - 2.46
     - 1
   * - 10
     - 598.09
     - 8
     - 599.59
     - 31.1
     - 2.15
     - 1
   * - 11
     - 608.09
     - 2
     - 600.68
     - 49.3
     - 2.49
     - 1
   * - 12
     - 601.85
     - 6
     - 600.35
     - 21.4
     - 2.28
     - 1
   * - 13
     - 604.73
     - 4
     - 600.21
     - 24.2
     - 2.21
     - 1
   * - 14
     - 605.93
     - 3
     - 600.05
     - 50.0
     - 2.54
     - 1
   * - 15
     - 603.06
     - 5
     - 600.08
     - 29.8
     - 2.35
     - 1
   * - 16
     - 598.61
     - 8
     - 600.12
     - 18.9
     - 2.18
     - 1
   * - 17
     - 601.77
     - 6
     - 600.27
     - 20.9
     - 2.21
     - 1
   * - 18
     - 593.93
     - 11
     - 600.08
     - 51.0
     - 1.77
     - 1
   * - 19
     - 606.20
     - 3
     - 600.27
     - 43.4
     - 2.43
     - 1
   * - 20
     - 601.31
     - 6
     - 599.81
     - 19.1
     - 2.26
     - 1

At fs, 20 of 20 dice pass after trim. Vref at code 7 spreads by 3.25 mV (1 sigma), and TC after trim has a mean of 30.8 ppm/C, a sigma of 10.5 ppm/C and a worst of 52.3 ppm/C.

.. list-table::
   :header-rows: 1

   * - Sample
     - Vref at code 7 (mV)
     - Code
     - Trimmed Vref (mV)
     - Box TC (ppm/C)
     - Temperature error (C)
     - Pass
   * - 1
     - 601.26
     - 6
     - 599.75
     - 36.4
     - 2.17
     - 1
   * - 2
     - 602.62
     - 5
     - 599.62
     - 34.7
     - 2.26
     - 1
   * - 3
     - 599.95
     - 7
     - 599.95
     - 20.0
     - 2.04
     - 1
   * - 4
     - 601.72
     - 6
     - 600.24
     - 22.4
     - 2.06
     - 1
   * - 5
     - 602.68
     - 5
     - 599.68
     - 33.8
     - 2.38
     - 1
   * - 6
     - 596.69
     - 9
     - 599.69
     - 20.0
     - 2.12
     - 1
   * - 7
     - 599.47
     - 7
     - 599.47
     - 24.7
     - 2.13
     - 1
   * - 8
     - 598.01
     - 8
     - 599.51
     - 23.3
     - 1.94
     - 1
   * - 9
     - 603.68
     - 5
     - 600.69
     - 26.8
     - 2.46
     - 1
   * - 10
     - 598.33
     - 8
     - 599.83
     - 34.8
     - 2.20
     - 1
   * - 11
     - 607.53
     - 2
     - 600.12
     - 51.0
     - 2.48
     - 1
   * - 12
     - 601.74
     - 6
     - 600.25
     - 22.8
     - 2.33
     - 1
   * - 13
     - 604.65
     - 4
     - 600.13
     - 28.6
     - 2.20
     - 1
   * - 14
     - 605.61
     - 3
     - 599.73
     - 52.3
     - 2.54
     - 1
   * - 15
     - 602.87
     - 5
     - 599.90
     - 35.8
     - 2.26
     - 1
   * - 16
     - 598.65
     - 8
     - 600.17
     - 17.3
     - 2.28
     - 1
   * - 17
     - 601.76
     - 6
     - 600.25
     - 24.3
     - 2.19
     - 1
   * - 18
     - 594.53
     - 11
     - 600.68
     - 40.3
     - 1.73
     - 1
   * - 19
     - 605.88
     - 3
     - 599.96
     - 46.3
     - 2.43
     - 1
   * - 20
     - 601.08
     - 6
     - 599.59
     - 20.8
     - 2.27
     - 1
