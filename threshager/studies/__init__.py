"""The trends, fanout, delvto and drift studies and the reports written from them."""
