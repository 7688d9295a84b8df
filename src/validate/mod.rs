// Accuracy gate over unseen points.
pub mod points;
