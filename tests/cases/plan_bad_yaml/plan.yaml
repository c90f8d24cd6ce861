sets: [ {corners: [tt]
