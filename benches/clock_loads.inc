* clock loads of the integrators, the DAC units and the OTAs' CMFB switches, with their routes
xlp1e p1e 0 cparasitic C=42f
xlp1eb p1eb 0 cparasitic C=70f
xlp1 p1 0 cparasitic C=50f
xlp1b p1b 0 cparasitic C=80f
xlp2 p2 0 cparasitic C=105f
xlp2b p2b 0 cparasitic C=170f
xlp2d p2d 0 cparasitic C=100f
xlps ps 0 cparasitic C=84f
xlpsb psb 0 cparasitic C=140f
xlrst rst 0 cparasitic C=10f
xlrstb rstb 0 cparasitic C=18f
