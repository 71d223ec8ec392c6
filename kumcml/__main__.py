# Module entry point

from kumcml.cli import main

raise SystemExit(main())
