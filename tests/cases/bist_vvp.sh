#!/usr/bin/env bash
cat "$BIST_VVP_OUTPUT"
exit "${BIST_VVP_STATUS:-0}"
