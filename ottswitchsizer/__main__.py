"""Entry point for python -m ottswitchsizer."""

from ottswitchsizer.cli import main

raise SystemExit(main())
