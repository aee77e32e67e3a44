* clock loads of the integrators, the DAC units and the OTAs' CMFB switches, with their routes
xlp1e p1e 0 cparasitic C=115f
xlp1eb p1eb 0 cparasitic C=230f
xlp1 p1 0 cparasitic C=72f
xlp1b p1b 0 cparasitic C=135f
xlp2 p2 0 cparasitic C=145f
xlp2b p2b 0 cparasitic C=447f
xlp2d p2d 0 cparasitic C=100f
xlps ps 0 cparasitic C=84f
xlpsb psb 0 cparasitic C=140f
xlrst rst 0 cparasitic C=10f
xlrstb rstb 0 cparasitic C=18f
