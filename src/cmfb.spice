* cmfb
