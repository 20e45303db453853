from trawlib.cli import main

raise SystemExit(main())
