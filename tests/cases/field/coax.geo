disk inner 0 0 0.25
outside outer 0 0 0.6795704571147613
